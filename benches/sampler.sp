* ============================================================================
* sampler.sp   Sampler charge injection: held value, gain error and bow
* ============================================================================
*
* The clock generator drives the sampler as in the front end (PHS_RAW through
* 100 ohm, 0.1 ns edges).  Each output is a source behind its impedance with
* 0.7 pF of its own (Cf seen from the output, CMFB, reset, wire), so the output
* holds 1.7 pF in transfer.  Ten 30 ns frames: a warm-up at 0, then nine
* differential levels from -400 to +400 mV; the sampler is closed for 25 ns.
* The outputs are read as PHS_RAW falls and the held value 2.5 ns later, so
* what the outputs have not tracked yet is not counted.  The whole run is made
* twice: at 50 ohm, the amplifier's closed-loop output while it conducts, and
* at 2 kohm, about 1 / (beta A1 A2 Gm3) once it rests in its deadzone, where
* the charge splits as between two capacitors.
* inj_err_pct: held value against the outputs at +/-400 mV, worst of both
* runs, share of the value.  gain_err_*_pct: slope of the held value against the
* level, less one.  bow_pct: largest residual from that line, share of the
* 800 mV span.  phs_load_ff, phsb_load_ff: gate charge taken by the sampler
* over a full clock swing, divided by VDD.  PHR_RAW is high for the 4.5 ns
* before each frame's PHS_RAW rises and falls with it, as a reset ends, so the
* clear (phase C) runs before the sampler closes in every frame after the
* first.  clear_left_pct: what the clear leaves of the previous held value,
* read as PHS starts to rise (10 % of VDD, before the switch conducts), worst
* over the frames that follow a held value of at
* least 200 mV, share of that value.

.param rsrc = 50

VDD vdd 0 {vdd}

* ---- differential source, one level a frame --------------------------------
VSP srcp 0 pwl(0n {vcm}  30n {vcm}  30.5n {vcm-0.2}  60n {vcm-0.2}  60.5n {vcm-0.15}
+ 90n {vcm-0.15}  90.5n {vcm-0.1}  120n {vcm-0.1}  120.5n {vcm-0.05}  150n {vcm-0.05}
+ 150.5n {vcm}  180n {vcm}  180.5n {vcm+0.05}  210n {vcm+0.05}  210.5n {vcm+0.1}
+ 240n {vcm+0.1}  240.5n {vcm+0.15}  270n {vcm+0.15}  270.5n {vcm+0.2}  300n {vcm+0.2})
VSN srcn 0 pwl(0n {vcm}  30n {vcm}  30.5n {vcm+0.2}  60n {vcm+0.2}  60.5n {vcm+0.15}
+ 90n {vcm+0.15}  90.5n {vcm+0.1}  120n {vcm+0.1}  120.5n {vcm+0.05}  150n {vcm+0.05}
+ 150.5n {vcm}  180n {vcm}  180.5n {vcm-0.05}  210n {vcm-0.05}  210.5n {vcm-0.1}
+ 240n {vcm-0.1}  240.5n {vcm-0.15}  270n {vcm-0.15}  270.5n {vcm-0.2}  300n {vcm-0.2})
RSP srcp outp {rsrc}
RSN srcn outn {rsrc}
COUTP outp 0 0.7p
COUTN outn 0 0.7p

* ---- clock: PHS_RAW high 2-27 ns of each frame -----------------------------
VS s_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 24.9n 30n)
RS s_src s 100
VR r_src 0 pulse(0 {vdd} 27.5n 0.1n 0.1n 4.4n 30n)
RR r_src r 100
XCLK r 0 s az azb phr phrb phx phxb phs phsb phc phcb vdd 0 clkgen

* ---- sampler and ADC; zero-volt sources read the gate currents -------------
VIPHS phs phs_gate 0
VIPHSB phsb phsb_gate 0
XSMP outp outn adcp adcn phs_gate phsb_gate phc phcb vdd 0 sampler
CADCP adcp 0 1p
CADCN adcn 0 1p
XWADCP adcp 0 cparasitic c=15f
XWADCN adcn 0 cparasitic c=15f

.save v(vdd) v(outp) v(outn) v(adcp) v(adcn) v(phs) i(viphs) i(viphsb)

.control
let worst = 0
let bow_worst = 0
let clear_worst = 0
foreach source 50 2000
  alterparam rsrc = $source
  reset
  tran 10p 300n

  * ---- held value at each level ----
  let level = vector(9)
  let held = vector(9)
  let k = 0
  repeat 9
    let tout = 57e-9 + 30e-9*k
    let tread = tout + 2.5e-9
    meas tran hp find v(adcp) at=$&tread
    meas tran hn find v(adcn) at=$&tread
    meas tran op find v(outp) at=$&tout
    meas tran on find v(outn) at=$&tout
    let level[k] = op - on
    let held[k] = hp - hn
    let k = k + 1
  end

  * ---- what the clear leaves of each held value, as PHS closes again ----
  let k = 0
  repeat 8
    let tnext = 62e-9 + 30e-9*k
    meas tran tclose when v(phs)=0.1*v(vdd) rise=1 td=$&tnext
    meas tran lp find v(adcp) at=$&tclose
    meas tran ln find v(adcn) at=$&tclose
    if abs(held[k]) >= 0.2
      let left = 100*abs(lp-ln)/abs(held[k])
      if left > clear_worst
        let clear_worst = left
      end
    end
    let k = k + 1
  end

  * ---- line fit, bow, full-scale error ----
  let mx = mean(level)
  let my = mean(held)
  let slope = mean((level-mx)*(held-my))/mean((level-mx)*(level-mx))
  let residual = held - (my + slope*(level-mx))
  let gain_err = 100*(slope-1)
  let bow = 100*vecmax(abs(residual))/0.8
  let err_neg = 100*abs(held[0]-level[0])/abs(level[0])
  let err_pos = 100*abs(held[8]-level[8])/abs(level[8])
  if err_neg > worst
    let worst = err_neg
  end
  if err_pos > worst
    let worst = err_pos
  end
  if bow > bow_worst
    let bow_worst = bow
  end
  if $source < 100
    echo "gain_err_low_pct = $&gain_err"
    echo "bow_low_pct = $&bow"
  else
    echo "gain_err_deadzone_pct = $&gain_err"
    echo "bow_deadzone_pct = $&bow"
  end

  * ---- gate load on the PHS pair, rising PHS of the warm-up frame ----
  if $source < 100
    meas tran qphs integ i(viphs) from=1n to=6n
    meas tran qphsb integ i(viphsb) from=1n to=6n
    let phs_load = 1e15*abs(qphs)/v(vdd)[0]
    let phsb_load = 1e15*abs(qphsb)/v(vdd)[0]
    set phs_load_text = $&phs_load
    set phsb_load_text = $&phsb_load
  end
end
echo "inj_err_pct = $&worst"
echo "bow_pct = $&bow_worst"
echo "clear_left_pct = $&clear_worst"
echo "phs_load_ff = $phs_load_text"
echo "phsb_load_ff = $phsb_load_text"
.endc
.end
