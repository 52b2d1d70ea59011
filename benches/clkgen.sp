* ============================================================================
* clkgen.sp   Phase order, gaps and edges of the clock generator
* ============================================================================
*
* The phases drive the cells they drive in the front end, wired as there:
* excite into the bench sensor and Cref, the ring-amplifier core (AZ, AZB)
* biased and closed through Cf, CMFB and output reset (PHR, PHRB), and the
* sampler into the ADC's 1 pF (PHS, PHSB).  clkgen adds its own wire loads.
* Raw phases through 100 ohm with 0.1 ns edges: start-up reset from 0, hold
* at 20 ns, frames from 40 ns (R c0-c2 60 ns, T c3-c4 40 ns).
* Gaps (ns), later edge minus earlier edge, 50 % crossings at the loads:
*   R -> T (100, 200 ns)   PHR off - AZ off; PHX on - PHR off; PHS on - AZ off *
*   T -> R (140, 240 ns)   AZ on - PHS off; PHR on - PHS off; PHX off - AZ on; PHX off - PHR on
*   hold -> R (40 ns)      AZ on - PHS off; PHR on - PHS off
*   start-up -> hold (20)  PHS on - PHR off; PHS on - AZ off *
* (* order only: PHS waits for PHR, which waits for AZ, so only its gap to PHR
* is timed.) gap_min_ns is the least of all, gap_max_ns the largest timed gap.
* edge_max_ns: 10-90 % of all eight outputs; skew_max_ns: true to complement
* crossing; phs_off_ns: PHS_RAW to PHS off, the sampling instant's delay.
* *_load_ff: charge each phase delivers to its cells over one edge (40-60 ns;
* PHX, PHXB 100-120 ns), divided by VDD, wire excluded; clkgen_uw: clkgen's
* own supply over the two frames from 40 ns.

.include $ROOT/benches/sensor.inc

.param tr = 0.1n

XDUT r t s az azb phr phrb phx phxb phs phsb vddclk 0 clkgen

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
XCORE inp inn outp outn cmc cmcref ibias en en az_gate azb_gate hold vdd 0 vdd vdd 0 ra_core
XCMFB outp outn vcm cmc cmcref phr_gate phrb_gate hold en vdd 0 cmfb
XCMP outp outn vcm cmcref phrb_gate hold en 0 cmdec vdd 0 cmcmp
XRST outp outn vcm phr_gate phrb_gate vdd 0 resetsw
XSMP outp outn adcp adcn phs_gate phsb_gate vdd 0 sampler
XADC adcp adcn adcload

.nodeset v(inp)=0.45 v(inn)=0.45 v(outp)=0.6 v(outn)=0.6 v(xcore.xamp_x1p)=0.45 v(xcore.xamp_x1n)=0.45

.options method=gear reltol=1e-4
.save v(vdd) v(s) v(az) v(azb) v(phr) v(phrb) v(phx) v(phxb) v(phs) v(phsb) i(vddclk)
+ i(viaz) i(viazb) i(viphr) i(viphrb) i(viphx) i(viphxb) i(viphs) i(viphsb)

.control
tran 20p 260n
let mid = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let gaps = vector(16)
let orders = vector(4)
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
let gaps[ng] = phs_on - phr_off
let no = no + 1
let ng = ng + 1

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

echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "phs_off_ns = $&phs_off_ns"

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
meas tran i_clk avg i(vddclk) from=40n to=240n
let clkgen_uw = -1e6*i_clk*v(vdd)[0]
echo "clkgen_uw = $&clkgen_uw"
.endc
.end
