* ============================================================================
* clkgen.sp   Phase order, gaps and edges of the clock generator
* ============================================================================
*
* The phases drive the cells they drive in the front end, wired as there:
* excite into the bench sensor and Cref, the ring-amplifier core (AZ, AZB)
* biased and closed through Cf, CMFB and output reset (PHR, PHRB), and the
* sampler into the ADC's 1 pF (PHS, PHSB, and its clear TG on PHC, PHCB).
* clkgen adds its own wire loads.
* Raw phases through 100 ohm with 0.1 ns edges: start-up reset from 0, hold
* at 20 ns, frames from 40 ns (R c0-c2 60 ns, T c3-c4 40 ns).
* Gaps (ns), later edge minus earlier edge, 50 % crossings at the loads:
*   R -> T (100, 200 ns)   PHR off - AZ off; PHX on - PHR off; PHS on - AZ off *;
*                          PHS on - C off
*   T -> R (140, 240 ns)   AZ on - PHS off; PHR on - PHS off; PHX off - AZ on; PHX off - PHR on
*   hold -> R (40 ns)      AZ on - PHS off; PHR on - PHS off
*   start-up -> hold (20)  PHS on - PHR off *; PHS on - AZ off *; PHS on - C off
* (* order only: PHS waits for C, which lasts past PHR and AZ, so only its gap
* to C is timed.) gap_min_ns is the least of all, gap_max_ns the largest timed
* gap.
* edge_max_ns: 10-90 % of all eight outputs; skew_max_ns: true to complement
* crossing; phs_off_ns: PHS_RAW to PHS off, the sampling instant's delay.
* Clear pulse C (PHC) at 20, 100 and 200 ns: c_width_ns, its width at 50 %, the
* smallest of the three; c_start_ns, PHR_RAW's fall to C on, the largest;
* c_phs_gap_ns, PHS on - C off, the smallest (also in gap_min_ns);
* c_edge_ns, c_skew_ns: 10-90 % of PHC and PHCB, both edges, and their
* crossing skew, at 100 ns; c_idle_mv: the most PHC reaches outside its pulses
* (into reset, hold -> R, T -> R).
* *_load_ff: charge each phase delivers to its cells over one edge (40-60 ns;
* PHX, PHXB 100-120 ns; PHC, PHCB from 100 ns to the middle of the pulse),
* divided by VDD, wire excluded; clkgen_uw: clkgen's
* own supply over the two frames from 40 ns.

.include $ROOT/benches/sensor.inc

.param tr = 0.1n

XDUT r t s az azb phr phrb phx phxb phs phsb phc phcb vddclk 0 clkgen

VDD vdd 0 {vdd}
VDDCLK vddclk 0 {vdd}
VR r_src 0 pwl(0 {vdd}  20n {vdd}  {20n+tr} 0  40n 0  {40n+tr} {vdd}
+ 100n {vdd}  {100n+tr} 0  140n 0  {140n+tr} {vdd}  200n {vdd}  {200n+tr} 0  240n 0  {240n+tr} {vdd})
VT t_src 0 pwl(0 0  100n 0  {100n+tr} {vdd}  140n {vdd}  {140n+tr} 0
+ 200n 0  {200n+tr} {vdd}  240n {vdd}  {240n+tr} 0)
VS s_src 0 pwl(0 0  20n 0  {20n+tr} {vdd}  40n {vdd}  {40n+tr} 0
+ 100n 0  {100n+tr} {vdd}  140n {vdd}  {140n+tr} 0  200n 0  {200n+tr} {vdd}  240n {vdd}  {240n+tr} 0)
RR r_src r 100
RT t_src t 100
RS s_src s 100

* ============================================================================
* Loads: the cells each phase drives, through zero-volt current probes
* ============================================================================
VIAZ az az_gate 0
VIAZB azb azb_gate 0
VIPHR phr phr_gate 0
VIPHRB phrb phrb_gate 0
VIPHX phx phx_gate 0
VIPHXB phxb phxb_gate 0
VIPHS phs phs_gate 0
VIPHSB phsb phsb_gate 0
VIPHC phc phc_gate 0
VIPHCB phcb phcb_gate 0

* ---- references, bias, start-up hold ---------------------------------------
VEXCS vexc_src 0 {vexc}
REXC vexc_src vexc 20
VCMS vcm_src 0 {vcm}
RVCM vcm_src vcm 50
IBIAS vdd ibias 5u
RIBIAS vdd ibias 10meg
VEN en 0 {vdd}
VHOLD hold_src 0 pwl(0 {vdd}  40n {vdd}  {40n+tr} 0)
RHOLD hold_src hold 100
VKP kp 0 1

* ---- excitation, sensor, capacitors ----------------------------------------
XEXC vexc phx_gate phxb_gate exc excb vdd 0 excite
XSENS exc inp inn kp sensor
XCAP inp inn excb outp outn caps
XBAL inp inn exc excb 0 0 0 0 0 vdd 0 vexc vdd 0 cmbal  ; code 32, mid-range: a load on EXC and EXCB

* ---- amplifier, common mode, output reset, sampler -------------------------
XCORE inp inn outp outn cmc cmcref ibias en en az_gate azb_gate hold 0 vdd 0 vdd vdd 0 ra_core
XCMFB outp outn vcm cmc cmcref phr_gate phrb_gate hold en vdd 0 cmfb
XCMP outp outn vcm cmcref phrb_gate hold en 0 cmdec vdd 0 cmcmp
XRST outp outn vcm phr_gate phrb_gate vdd 0 resetsw
XSMP outp outn adcp adcn phs_gate phsb_gate phc_gate phcb_gate vdd 0 sampler
XADC adcp adcn adcload

.nodeset v(inp)=0.45 v(inn)=0.45 v(outp)=0.6 v(outn)=0.6 v(xcore.xamp_x1p)=0.45 v(xcore.xamp_x1n)=0.45
* the phases as the start-up reset leaves them (AZ, PHR closed, PHX, PHS, C
* open): without it the operating point at ss fails once clkgen carries C
.nodeset v(az)={vdd} v(azb)=0 v(phr)={vdd} v(phrb)=0 v(phx)=0 v(phxb)={vdd}
+ v(phs)=0 v(phsb)={vdd} v(phc)=0 v(phcb)={vdd}

.options method=gear reltol=1e-4
.save v(vdd) v(r) v(s) v(az) v(azb) v(phr) v(phrb) v(phx) v(phxb) v(phs) v(phsb) v(phc) v(phcb) i(vddclk)
+ i(viaz) i(viazb) i(viphr) i(viphrb) i(viphx) i(viphxb) i(viphs) i(viphsb) i(viphc) i(viphcb)

.control
tran 20p 260n
let mid = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let gaps = vector(20)
let c_widths = vector(3)
let c_starts = vector(3)
let c_gaps = vector(3)
let nc = 0
let orders = vector(5)
let ng = 0
let no = 0

* ---- R -> T ----
foreach t0 100e-9 200e-9
  meas tran az_off when v(az)=$&mid fall=1 td=$t0
  meas tran phr_off when v(phr)=$&mid fall=1 td=$t0
  meas tran phx_on when v(phx)=$&mid rise=1 td=$t0
  meas tran phs_on when v(phs)=$&mid rise=1 td=$t0
  let gaps[ng] = phr_off - az_off
  let gaps[ng+1] = phx_on - phr_off
  let ng = ng + 2
  let orders[no] = phs_on - az_off
  let no = no + 1
  meas tran c_on when v(phc)=$&mid rise=1 td=$t0
  meas tran c_off when v(phc)=$&mid fall=1 td=$t0
  meas tran r_off when v(r)=$&mid fall=1 td=$t0
  let gaps[ng] = phs_on - c_off
  let ng = ng + 1
  let c_widths[nc] = c_off - c_on
  let c_starts[nc] = c_on - r_off
  let c_gaps[nc] = phs_on - c_off
  let nc = nc + 1
end

* ---- T -> R; hold -> R (no PHX edge) ----
foreach t0 140e-9 240e-9 40e-9
  meas tran phs_off when v(phs)=$&mid fall=1 td=$t0
  meas tran az_on when v(az)=$&mid rise=1 td=$t0
  meas tran phr_on when v(phr)=$&mid rise=1 td=$t0
  let gaps[ng] = az_on - phs_off
  let gaps[ng+1] = phr_on - phs_off
  let ng = ng + 2
  if $t0 > 100e-9
    meas tran phx_off when v(phx)=$&mid fall=1 td=$t0
    let gaps[ng] = phx_off - az_on
    let gaps[ng+1] = phx_off - phr_on
    let ng = ng + 2
  end
end

* ---- start-up -> hold ----
meas tran az_off when v(az)=$&mid fall=1 td=20e-9
meas tran phr_off when v(phr)=$&mid fall=1 td=20e-9
meas tran phs_on when v(phs)=$&mid rise=1 td=20e-9
let orders[no] = phs_on - az_off
let orders[no+1] = phs_on - phr_off
let no = no + 2
meas tran c_on when v(phc)=$&mid rise=1 td=20e-9
meas tran c_off when v(phc)=$&mid fall=1 td=20e-9
meas tran r_off when v(r)=$&mid fall=1 td=20e-9
let gaps[ng] = phs_on - c_off
let ng = ng + 1
let c_widths[nc] = c_off - c_on
let c_starts[nc] = c_on - r_off
let c_gaps[nc] = phs_on - c_off
let nc = nc + 1

* ---- gap figures ----
let windowed = gaps[0,ng-1]
let ordered = orders[0,no-1]
let gap_min_ns = 1e9*vecmin(windowed)
let order_min_ns = 1e9*vecmin(ordered)
if order_min_ns < gap_min_ns
  let gap_min_ns = order_min_ns
end
let gap_max_ns = 1e9*vecmax(windowed)
meas tran phs_delay trig v(s) val=$&mid fall=1 td=140e-9 targ v(phs) val=$&mid fall=1 td=140e-9
let phs_off_ns = 1e9*phs_delay

* ---- edges and complement skew, at 100 ns (R -> T) and 140 ns (T -> R) ----
let edge_max = 0
let skew_max = 0
set trues = ( az phr phs phx )
set complements = ( azb phrb phsb phxb )
let k = 1
repeat 4
  set x = $trues[$&k]
  set xb = $complements[$&k]
  foreach t0 100e-9 140e-9
    foreach node $x $xb
      meas tran up trig v($node) val=$&lo rise=1 td=$t0 targ v($node) val=$&hi rise=1 td=$t0
      meas tran down trig v($node) val=$&hi fall=1 td=$t0 targ v($node) val=$&lo fall=1 td=$t0
      if up > edge_max
        let edge_max = up
      end
      if down > edge_max
        let edge_max = down
      end
    end
    meas tran x_cross when v($x)=$&mid cross=1 td=$t0
    meas tran xb_cross when v($xb)=$&mid cross=1 td=$t0
    let skew = abs(x_cross - xb_cross)
    if skew > skew_max
      let skew_max = skew
    end
  end
  let k = k + 1
end
let edge_max_ns = edge_max*1e9
let skew_max_ns = skew_max*1e9

* ---- clear pulse ----
let c_width_ns = 1e9*vecmin(c_widths)
let c_start_ns = 1e9*vecmax(c_starts)
let c_phs_gap_ns = 1e9*vecmin(c_gaps)
let c_edge = 0
let c_skew = 0
foreach node phc phcb
  meas tran up trig v($node) val=$&lo rise=1 td=100e-9 targ v($node) val=$&hi rise=1 td=100e-9
  meas tran down trig v($node) val=$&hi fall=1 td=100e-9 targ v($node) val=$&lo fall=1 td=100e-9
  if up > c_edge
    let c_edge = up
  end
  if down > c_edge
    let c_edge = down
  end
end
foreach n 1 2
  meas tran x_cross when v(phc)=$&mid cross=$n td=100e-9
  meas tran xb_cross when v(phcb)=$&mid cross=$n td=100e-9
  let skew = abs(x_cross - xb_cross)
  if skew > c_skew
    let c_skew = skew
  end
end
let c_edge_ns = 1e9*c_edge
let c_skew_ns = 1e9*c_skew
meas tran c_idle1 max v(phc) from=0 to=19.9e-9
meas tran c_idle2 max v(phc) from=30e-9 to=99.9e-9
meas tran c_idle3 max v(phc) from=130e-9 to=199.9e-9
meas tran c_idle4 max v(phc) from=230e-9 to=260e-9
let c_idle = c_idle1
if c_idle2 > c_idle
  let c_idle = c_idle2
end
if c_idle3 > c_idle
  let c_idle = c_idle3
end
if c_idle4 > c_idle
  let c_idle = c_idle4
end
let c_idle_mv = 1e3*c_idle

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "phs_off_ns = $&phs_off_ns"
echo "c_width_ns = $&c_width_ns"
echo "c_start_ns = $&c_start_ns"
echo "c_phs_gap_ns = $&c_phs_gap_ns"
echo "c_edge_ns = $&c_edge_ns"
echo "c_skew_ns = $&c_skew_ns"
echo "c_idle_mv = $&c_idle_mv"

* ---- loads and power ----
set nets = ( az azb phr phrb phs phsb phx phxb )
set names = ( az_load_ff azb_load_ff phr_load_ff phrb_load_ff phs_load_ff phsb_load_ff phx_load_ff phxb_load_ff )
let k = 1
repeat 8
  set net = $nets[$&k]
  set name = $names[$&k]
  let t1 = 40e-9
  if k > 6
    let t1 = 100e-9
  end
  let t2 = t1 + 20e-9
  meas tran q_edge integ i(vi$net) from=$&t1 to=$&t2
  let load = 1e15*abs(q_edge)/v(vdd)[0]
  echo "$name = $&load"
  let k = k + 1
end
meas tran c_on when v(phc)=$&mid rise=1 td=100e-9
meas tran c_off when v(phc)=$&mid fall=1 td=100e-9
let t2 = 0.5*(c_on + c_off)
set nets = ( phc phcb )
set names = ( phc_load_ff phcb_load_ff )
let k = 1
repeat 2
  set net = $nets[$&k]
  set name = $names[$&k]
  meas tran q_edge integ i(vi$net) from=100e-9 to=$&t2
  let load = 1e15*abs(q_edge)/v(vdd)[0]
  echo "$name = $&load"
  let k = k + 1
end
meas tran i_clk avg i(vddclk) from=40n to=240n
let clkgen_uw = -1e6*i_clk*v(vdd)[0]
echo "clkgen_uw = $&clkgen_uw"
.endc
.end
