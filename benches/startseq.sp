startseq: readout from enable in its own sequence, zero input; Iq 2 us after EN against frames
* ============================================================================
* startseq.sp   Start-up of the quiescent current in the readout's sequence
* ============================================================================
* The readout's two blocks as ip/readout.spice joins them (sequencer on kit
* cells, front end), with stage 3's supplies on sources of their own so that
* its currents can be read: VDDOP and VDDON carry the two PMOS devices, VSSO
* both NMOS devices. The sensor sits at zero imbalance throughout: the
* sequencer's start-up reset, its static hold, the six calibration frames and
* the frames after READY.
*
* Quiescent current: each stage-3 current averaged over the last 3 ns of each
* transfer (PHT_RAW's fall ends it). Its value 2 us after EN is interpolated
* between the two transfers that bracket that instant; the final value is
* the last transfer, 4.96 us after EN. The figure is the largest deviation of
* the three (PMOS of side P, PMOS of side N, half of the NMOS pair's sum).
.include $ROOT/build/logic/seq.spice
.include $ROOT/ip/frontend.spice
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/typical.inc

* ---- supplies and references, ramped in 20 ns from zero ------------------------
VDD VDD 0 PWL(0 0 20n {vdd})
VDDOP VDDOP 0 PWL(0 0 20n {vdd})
VDDON VDDON 0 PWL(0 0 20n {vdd})
VSSO VSSO 0 0
VEXCS VEXCI 0 PWL(0 0 20n {vexc})
REXC VEXCI VEXC 20
VCMS VCMI 0 PWL(0 0 20n {vcm})
RVCM VCMI VCM 50
IBIAS VDD IBIAS 5u
RIBIAS VDD IBIAS 10meg
VHALF VHALF 0 {vdd/2}

* ---- clock, reset, enable --------------------------------------------------
* CLK runs from 20 ns; RSTN is released at 25 ns and EN rises at 45 ns, so
* that EN is sampled at 60 and 80 ns and EN_BIAS rises at 100 ns (cycle 0).
* The calibration frames run from 900 ns, READY rises at 1500 ns, and the
* transfers end at 1000 + 100 k ns; the run ends after the transfer that ends
* at 5000 ns.
VCLK CLKI 0 PULSE(0 {vdd} 20n 0.3n 0.3n 9.7n 20n)
RCLK CLKI CLK 100
VRSTN RSTNI 0 PWL(0 0 25n 0 25.1n {vdd})
RRSTN RSTNI RSTN 100
VEN ENI 0 PWL(0 0 45n 0 45.1n {vdd})
REN ENI EN 100
VKP KP 0 1
XSENS EXC INP INN KP sensor
XADC ADCP ADCN adcload
.ic v(adcp)=0 v(adcn)=0 v(inp)=0 v(inn)=0

XSEQ CLK RSTN EN CMDEC PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP READY VALID
+ CMCLK CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF VDD 0 seq
XFE PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP
+ CMCODE0 CMCODE1 CMCODE2 CMCODE3 CMCODE4 CMCODE5 CMHALF CMCLK CMDEC IBIAS VEXC VCM
+ EXC INP INN ADCP ADCN VDD 0 VDDOP VDDON VSSO frontend

* ---- time step: as in convert, the charge floor for the kit cells and the ---
* tighter truncation-error test at the clock edges
.options chgtol=1e-13 trtol=1

.control
save i(vddop) i(vddon) i(vsso) v(pht_raw) v(phr_raw) v(ready) v(en) v(vhalf)
+ v(iqtyp) v(xfe.xcore.vhp) v(xfe.xcore.vhn) v(cmcode0) v(cmcode1) v(cmcode2) v(cmcode3) v(cmcode4)
+ v(cmcode5) v(cmhalf)
tran 1n 5002n uic
let ip = -1e6*i(vddop)
let in = -1e6*i(vddon)
let inn = 0.5e6*i(vsso)
let ten = -1
let tready = -1
meas tran ten when v(en)=v(vhalf) rise=1
meas tran tready when v(ready)=v(vhalf) rise=1 from=100n
if ten < 0
  echo "startseq: EN does not rise"
  quit 1
end
let ready_ns = 1e9*tready
if abs(ready_ns-1500) > 3
  echo "startseq: READY at $&ready_ns ns, not at 1500 ns; frame timing is off"
  quit 1
end
let t2u = ten + 2u

* ---- every transfer's end: the last 3 ns, and the hold nodes --------------
* transfers 1..41 end at 1000..5000 ns (calibration frames included)
let nfr = 41
let tend = vector(nfr)
let qp = vector(nfr)
let qn = vector(nfr)
let qnn = vector(nfr)
let vhp = vector(nfr)
let vhn = vector(nfr)
let k = 0
while k < nfr
  let kk = k + 1
  let te = -1
  meas tran te when v(pht_raw)=v(vhalf) fall=$&kk
  if te < 0
    echo "startseq: transfer $&kk has no end"
    quit 1
  end
  let ta = te - 3n
  let ap = -1e9
  let an = -1e9
  let ann = -1e9
  let hp = -1e9
  let hn = -1e9
  meas tran ap avg ip from=$&ta to=$&te
  meas tran an avg in from=$&ta to=$&te
  meas tran ann avg inn from=$&ta to=$&te
  meas tran hp find v(xfe.xcore.vhp) at=$&te
  meas tran hn find v(xfe.xcore.vhn) at=$&te
  if ap < -1e8 | an < -1e8 | ann < -1e8 | hp < -1e8 | hn < -1e8
    echo "startseq: transfer $&kk not measured"
    quit 1
  end
  let tend[k] = te
  let qp[k] = ap
  let qn[k] = an
  let qnn[k] = ann
  let vhp[k] = hp
  let vhn[k] = hn
  let k = k + 1
end

* ---- the same at each reset's end (PHR_RAW's fall), for the record -------------
* resets end at 960..4960 ns; the start-up reset ends at 740 ns (fall 1)
let rp = vector(nfr)
let rn = vector(nfr)
let rnn = vector(nfr)
let k = 0
while k < nfr
  let kk = k + 2
  let te = -1
  meas tran te when v(phr_raw)=v(vhalf) fall=$&kk
  if te < 0
    echo "startseq: reset $&kk has no end"
    quit 1
  end
  let ta = te - 3n
  let ap = -1e9
  let an = -1e9
  let ann = -1e9
  meas tran ap avg ip from=$&ta to=$&te
  meas tran an avg in from=$&ta to=$&te
  meas tran ann avg inn from=$&ta to=$&te
  if ap < -1e8 | an < -1e8 | ann < -1e8
    echo "startseq: reset $&kk not measured"
    quit 1
  end
  let rp[k] = ap
  let rn[k] = an
  let rnn[k] = ann
  let k = k + 1
end

* ---- 2 us after EN, interpolated between the bracketing transfers -----------
let j = 0
while tend[j+1] < t2u
  let j = j + 1
end
let w = (t2u-tend[j])/(tend[j+1]-tend[j])
let p2u = qp[j] + w*(qp[j+1]-qp[j])
let n2u = qn[j] + w*(qn[j+1]-qn[j])
let nn2u = qnn[j] + w*(qnn[j+1]-qnn[j])
let rp2u = rp[j] + w*(rp[j+1]-rp[j])
let rn2u = rn[j] + w*(rn[j+1]-rn[j])
let rnn2u = rnn[j] + w*(rnn[j+1]-rnn[j])
let vhp2u = vhp[j] + w*(vhp[j+1]-vhp[j])
let vhn2u = vhn[j] + w*(vhn[j+1]-vhn[j])
let last = nfr - 1
* a stage 3 that carries no quiescent current would read a constant and pass:
* each final current must lie within half to twice the declared typical Iq
let iq_typ_ua = v(iqtyp)[0]
if qp[last] < 0.5*iq_typ_ua | qp[last] > 2*iq_typ_ua | qn[last] < 0.5*iq_typ_ua | qn[last] > 2*iq_typ_ua | qnn[last] < 0.5*iq_typ_ua | qnn[last] > 2*iq_typ_ua
  echo "startseq: final stage-3 currents outside half to twice the typical Iq"
  quit 1
end
let errp = 100*(p2u-qp[last])/qp[last]
let errn = 100*(n2u-qn[last])/qn[last]
let errnn = 100*(nn2u-qnn[last])/qnn[last]
let iq_err_pct = abs(errp)
if abs(errn) > iq_err_pct
  let iq_err_pct = abs(errn)
end
if abs(errnn) > iq_err_pct
  let iq_err_pct = abs(errnn)
end
let rerrp = 100*(rp2u-rp[last])/rp[last]
let rerrn = 100*(rn2u-rn[last])/rn[last]
let rerrnn = 100*(rnn2u-rnn[last])/rnn[last]
let reset_err_pct = abs(rerrp)
if abs(rerrn) > reset_err_pct
  let reset_err_pct = abs(rerrn)
end
if abs(rerrnn) > reset_err_pct
  let reset_err_pct = abs(rerrnn)
end
* how far the final value itself still moves: the last transfer against the
* one 1 us earlier
let prev = last - 10
let driftp = 100*(qp[last]-qp[prev])/qp[last]
let driftn = 100*(qn[last]-qn[prev])/qn[last]
let final_drift_pct = abs(driftp)
if abs(driftn) > final_drift_pct
  let final_drift_pct = abs(driftn)
end
let vhp_2u_mv = 1000*(vhp2u-vhp[last])
let vhn_2u_mv = 1000*(vhn2u-vhn[last])
let iq_final_p_ua = qp[last]
let iq_final_n_ua = qn[last]
let iq_final_nmos_ua = qnn[last]
let err_p_pct = errp
let err_n_pct = errn
let err_nmos_pct = errnn
let cm_code = 0
foreach bit 5 4 3 2 1 0
  let codebit = -99
  meas tran codebit find v(cmcode$bit) at=4990n
  if codebit < -1
    echo "startseq: CMCODE$bit not read"
    quit 1
  end
  let cm_code = 2*cm_code
  if codebit > v(vhalf)[0]
    let cm_code = cm_code + 1
  end
end
echo "iq_err_pct = $&iq_err_pct"
echo "err_p_pct = $&err_p_pct"
echo "err_n_pct = $&err_n_pct"
echo "err_nmos_pct = $&err_nmos_pct"
echo "reset_err_pct = $&reset_err_pct"
echo "final_drift_pct = $&final_drift_pct"
echo "vhp_2u_mv = $&vhp_2u_mv"
echo "vhn_2u_mv = $&vhn_2u_mv"
echo "iq_final_p_ua = $&iq_final_p_ua"
echo "iq_final_n_ua = $&iq_final_n_ua"
echo "iq_final_nmos_ua = $&iq_final_nmos_ua"
echo "cm_code = $&cm_code"
.endc
.end
