* ============================================================================
* switches.sp   Switch on-resistance, excitation edges, CMFB coupling
* ============================================================================
*
* DC: reset and sampler TGs swept 1 mV apart over their signal range; the four
* excitation TGs at their settled points (output 20 mV from its rail), resistor
* excluded.  One transient: excitation edges into the sensor (2 x 1 pF to the
* held summing nodes, 200 fF pad), caps and the balance units on the code that
* cancels the common-mode charge, VEXC through 20 ohm; CMFB hold to
* 20 ns, refresh to 40 ns, transfer after, outputs +50 mV at 50 ns.
* The pad is on-chip metal, so it is a cparasitic and follows the BEOL corner.
* Mismatch: |a - b| / mean of each edge pair (EXC rise / EXCB fall, EXC fall /
* EXCB rise), worst pair.

VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VEXCDC vexcdc 0 {vexc}

* ============================================================================
* On-resistance
* ============================================================================
* reset, on
VRESET reset_in 0 {vcm}
VRESETP reset_p reset_in 1m
VRESETN reset_n reset_in 1m
XRESET reset_p reset_n reset_in vdd 0 vdd 0 resetsw

* sampler, on
VSAMPLE sample_in 0 {vcm}
VSAMPLEP sample_p sample_in 1m
VSAMPLEN sample_n sample_in 1m
XSAMPLE sample_in sample_in sample_p sample_n vdd 0 0 vdd vdd 0 sampler

* excitation in transfer (EXC up, EXCB down) and in reset (EXC down, EXCB up)
XEXCTRANSFER vexcdc vdd 0 exc_transfer excb_transfer vdd 0 excite
XEXCRESET vexcdc 0 vdd exc_reset excb_reset vdd 0 excite
VEXCT exc_transfer 0 {vexc-0.02}
VEXCBT excb_transfer 0 0.02
VEXCR exc_reset 0 0.02
VEXCBR excb_reset 0 {vexc-0.02}

* ============================================================================
* Excitation edges
* ============================================================================
VEXCSOURCE vexc_source 0 {vexc}
REXCSOURCE vexc_source vexc 20
VPHX phx_source 0 pwl(0 0 5n 0 5.2n {vdd} 20n {vdd} 20.2n 0)
VPHXB phxb_source 0 pwl(0 {vdd} 5n {vdd} 5.2n 0 20n 0 20.2n {vdd})
RPHX phx_source phx 100
RPHXB phxb_source phxb 100
XEXCITE vexc phx phxb exc excb vdd 0 excite
* sensor and pad
CSENSEP exc inp 1p
CSENSEN exc inn 1p
XPAD exc 0 cparasitic c=200f
* Cref, Cf; summing nodes and outputs held
XCAPS inp inn excb outp_held outn_held caps
* balance units on the code that cancels the common-mode charge (set below)
.param bal5=1 bal4=0 bal3=0 bal2=0 bal1=0 bal0=0 balh=1
VBAL5 bal5 0 {bal5*vdd}
VBAL4 bal4 0 {bal4*vdd}
VBAL3 bal3 0 {bal3*vdd}
VBAL2 bal2 0 {bal2*vdd}
VBAL1 bal1 0 {bal1*vdd}
VBAL0 bal0 0 {bal0*vdd}
VBALH balh 0 {balh*vdd}
XBAL inp inn exc excb bal0 bal1 bal2 bal3 bal4 bal5 balh vexc vdd 0 cmbal
VINP inp 0 {vcm}
VINN inn 0 {vcm}
VOUTP outp_held 0 {vcm}
VOUTN outn_held 0 {vcm}

* ============================================================================
* CMFB coupling
* ============================================================================
VHOLD hold_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
VPHR phr_source 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
VPHRB phrb_source 0 pwl(0 0 40n 0 40.2n {vdd})
RHOLD hold_source hold 100
RPHR phr_source phr 100
RPHRB phrb_source phrb 100
VOUTCMP outp 0 pwl(0 {vcm} 50n {vcm} 51n {vcm+0.05})
VOUTCMN outn 0 pwl(0 {vcm} 50n {vcm} 51n {vcm+0.05})
* CMCREF: diode-connected PMOS stand-in
VCMCREF cmcref_source 0 0.7
RCMCREF cmcref_source cmcref 10k
* amplifier PMOS gates on CMC
CCMC cmc 0 80f
XCMFB outp outn vcm cmc cmcref phr phrb hold vdd vdd 0 cmfb

.options method=gear reltol=1e-4
.save i(vresetp) i(vresetn) i(vsamplep) i(vsamplen) i(vexct) i(vexcbt) i(vexcr) i(vexcbr)
+ v(vexcdc) v(xexctransfer.exc_mux) v(xexctransfer.excb_mux) v(xexcreset.exc_mux) v(xexcreset.excb_mux)
+ v(exc) v(excb) v(cmc) i(vinp)

.control
* ---- reset TG, 0.35-0.85 V ----
dc VRESET 0.35 0.85 0.005
let rp = 1e-3/abs(i(vresetp))
let rn = 1e-3/abs(i(vresetn))
let ron_reset_ohm = vecmax(rp)
if vecmax(rn) > ron_reset_ohm
  let ron_reset_ohm = vecmax(rn)
end
echo "ron_reset_ohm = $&ron_reset_ohm"

* ---- sampler TG, 0.3-0.9 V ----
dc VSAMPLE 0.3 0.9 0.005
let rp = 1e-3/abs(i(vsamplep))
let rn = 1e-3/abs(i(vsamplen))
let ron_sample_ohm = vecmax(rp)
if vecmax(rn) > ron_sample_ohm
  let ron_sample_ohm = vecmax(rn)
end
echo "ron_sample_ohm = $&ron_sample_ohm"

* ---- excitation TGs, settled ----
op
let ron = vector(4)
let ron[0] = (v(vexcdc) - v(xexctransfer.exc_mux))/abs(i(vexct))
let ron[1] = v(xexctransfer.excb_mux)/abs(i(vexcbt))
let ron[2] = v(xexcreset.exc_mux)/abs(i(vexcr))
let ron[3] = (v(vexcdc) - v(xexcreset.excb_mux))/abs(i(vexcbr))
let ron_exc_ohm = vecmax(ron)
echo "ron_exc_ohm = $&ron_exc_ohm"

* ---- balance code: charge into INP over the transfer edge at both ends of
* the code, then the code between them that leaves the least, half step on ----
foreach edge 0 63
  let e = $edge/63
  alterparam bal5 = $&e
  alterparam bal4 = $&e
  alterparam bal3 = $&e
  alterparam bal2 = $&e
  alterparam bal1 = $&e
  alterparam bal0 = $&e
  alterparam balh = 0
  reset
  tran 5p 19n
  meas tran qend integ i(vinp) from=4n to=19n
  set q$edge = "$&qend"
  destroy all
end
let zero = 63 * $q0 / ($q0 - $q63)
let exc_code = floor(zero)
if exc_code < 0
  let exc_code = 0
end
if exc_code > 63
  let exc_code = 63
end
let b5 = floor(exc_code/32)
let b4 = floor(exc_code/16) - 2*floor(exc_code/32)
let b3 = floor(exc_code/8) - 2*floor(exc_code/16)
let b2 = floor(exc_code/4) - 2*floor(exc_code/8)
let b1 = floor(exc_code/2) - 2*floor(exc_code/4)
let b0 = exc_code - 2*floor(exc_code/2)
alterparam bal5 = $&b5
alterparam bal4 = $&b4
alterparam bal3 = $&b3
alterparam bal2 = $&b2
alterparam bal1 = $&b1
alterparam bal0 = $&b0
alterparam balh = 1
reset
echo "exc_code = $&exc_code"

* ---- transient ----
tran 5p 65n
meas tran qbal integ i(vinp) from=4n to=19n
let exc_cm_fc = -1e15*qbal
echo "exc_cm_fc = $&exc_cm_fc"
let lo = 0.1*v(vexcdc)[0]
let hi = 0.9*v(vexcdc)[0]
meas tran exc_rise_s trig v(exc) val=$&lo rise=1 targ v(exc) val=$&hi rise=1
meas tran excb_fall_s trig v(excb) val=$&hi fall=1 targ v(excb) val=$&lo fall=1
meas tran exc_fall_s trig v(exc) val=$&hi fall=1 targ v(exc) val=$&lo fall=1
meas tran excb_rise_s trig v(excb) val=$&lo rise=1 targ v(excb) val=$&hi rise=1
meas tran cmc_before_v find v(cmc) at=49.5n
meas tran cmc_after_v find v(cmc) at=64n
let exc_rise_ns = exc_rise_s*1e9
let excb_fall_ns = excb_fall_s*1e9
let exc_fall_ns = exc_fall_s*1e9
let excb_rise_ns = excb_rise_s*1e9
let mismatch_transfer = 200*abs(exc_rise_s - excb_fall_s)/(exc_rise_s + excb_fall_s)
let mismatch_return = 200*abs(exc_fall_s - excb_rise_s)/(exc_fall_s + excb_rise_s)
let exc_edge_mismatch_pct = mismatch_transfer
if mismatch_return > exc_edge_mismatch_pct
  let exc_edge_mismatch_pct = mismatch_return
end
let cmfb_coupling = (cmc_after_v - cmc_before_v)/0.05

echo "exc_rise_ns = $&exc_rise_ns"
echo "excb_fall_ns = $&excb_fall_ns"
echo "exc_fall_ns = $&exc_fall_ns"
echo "excb_rise_ns = $&excb_rise_ns"
echo "exc_edge_mismatch_pct = $&exc_edge_mismatch_pct"
echo "cmfb_coupling = $&cmfb_coupling"
.endc
.end
