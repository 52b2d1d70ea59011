#!/bin/bash
# ============================================================================
# clear_check.sh   Hand check of the sampler's clear (phase C); not a bench
# ============================================================================
#
# Run by hand from the project's root: bash tools/clear_check.sh [DIR]
# (DIR defaults to build/clear_check). For each of the three corners it runs
# clkgen into the sampler, the ADC's 1 pF a side and 15 fF of wire, the
# outputs at VCM +/- 200 mV behind 50 ohm:
#   PHS_RAW high 2-20 ns (ADC to +/-200 mV), PHR_RAW high 20-80 ns (reset;
#   PHS_RAW falls at 20 ns), PHR_RAW falls at 80 ns: C pulses; PHS_RAW stays
#   low after it, so nothing but C touches the ADC nodes.
#   held_mv: ADCP - ADCN at 22 ns; droop_mv: its change up to 79 ns (55 ns
#   of hold with C open, leakage of sampler and clear TG); residual_pct:
#   ADCP - ADCN 1 ns after C has opened, share of held_mv; clear_cm_mv: the
#   common mode then, from VCM; c_width_ns: C's width at 50 %.
# Then an .op in each of the eight static states of the raw phases:
# c_static_max_mv, the highest PHC (C must be open in all of them).
set -e
root=$(pwd)
dir=${1:-build/clear_check}
mkdir -p "$dir"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
printf "osdi %s\n" "$osdi/psp103.osdi" "$osdi/psp103_nqs.osdi" "$osdi/r3_cmc.osdi" "$osdi/mosvar.osdi" > "$dir/.spiceinit"
for corner in "tt_1p20V_27C tt 27 1.2 typ" "ss_1p08V_m20C ss -20 1.08 wcs" "ff_1p32V_85C ff 85 1.32 bcs"; do
  set -- $corner
  cat > "$dir/$1.sp" <<DECK
* clear check at $1
.lib $models/cornerMOSlv.lib mos_$2
.lib $models/cornerCAP.lib cap_$5
.lib $models/cornerRES.lib res_$5
.option method=gear reltol=1e-4
.temp $3
.param vdd=$4 vcm=0.6 tr=0.1n
.param rv=0 tv=0 sv=0
.include $root/ip/clkgen.spice
.include $root/ip/sampler.spice
VDD vdd 0 {vdd}
VR r_src 0 pwl(0 0  20n 0  {20n+tr} {vdd}  80n {vdd}  {80n+tr} 0)
VS s_src 0 pwl(0 0  2n 0  {2n+tr} {vdd}  20n {vdd}  {20n+tr} 0)
RR r_src r 100
RS s_src s 100
XCLK r 0 s az azb phr phrb phx phxb phs phsb phc phcb vdd 0 clkgen
VOP srcp 0 {vcm+0.2}
VON srcn 0 {vcm-0.2}
RSP srcp outp 50
RSN srcn outn 50
COUTP outp 0 0.7p
COUTN outn 0 0.7p
XSMP outp outn adcp adcn phs phsb phc phcb vdd 0 sampler
CADCP adcp 0 1p
CADCN adcn 0 1p
XWADCP adcp 0 cparasitic c=15f
XWADCN adcn 0 cparasitic c=15f
* static states: the same clkgen on DC raw phases
VRD rd 0 {rv}
VTD td 0 {tv}
VSD sd 0 {sv}
XCLKD rd td sd azd azbd phrd phrbd phxd phxbd phsd phsbd phcd phcbd vdd 0 clkgen
.save v(vdd) v(adcp) v(adcn) v(phc) v(phs) v(phcd)
.control
tran 10p 90n
let mid = 0.5*v(vdd)[0]
let dd = v(adcp) - v(adcn)
let cc = 0.5*(v(adcp) + v(adcn))
meas tran held find dd at=22n
meas tran late find dd at=79n
meas tran c_on when v(phc)=\$&mid rise=1 td=79n
meas tran c_off when v(phc)=\$&mid fall=1 td=79n
let tres = c_off + 1n
meas tran left find dd at=\$&tres
meas tran cmleft find cc at=\$&tres
meas tran phs_after max v(phs) from=79n to=90n
let held_mv = 1e3*held
let droop_mv = 1e3*(late - held)
let residual_pct = 100*left/held
let clear_cm_mv = 1e3*(cmleft - 0.6)
let c_width_ns = 1e9*(c_off - c_on)
echo "$1 held_mv = \$&held_mv"
echo "$1 droop_mv = \$&droop_mv"
echo "$1 residual_pct = \$&residual_pct"
echo "$1 clear_cm_mv = \$&clear_cm_mv"
echo "$1 c_width_ns = \$&c_width_ns"
foreach r 0 $4
  foreach t 0 $4
    foreach s 0 $4
      alterparam rv = \$r
      alterparam tv = \$t
      alterparam sv = \$s
      reset
      op
      let phc_mv = 1e3*v(phcd)
      echo "static \$r \$t \$s phc_mv = \$&phc_mv"
    end
  end
end
.endc
.end
DECK
  (cd "$dir" && ngspice -b "$1.sp" > "$1.log" 2>&1) &
done
wait
for corner in tt_1p20V_27C ss_1p08V_m20C ff_1p32V_85C; do
  grep -h -E '^[A-Za-z_0-9]+ (held_mv|droop_mv|residual_pct|clear_cm_mv|c_width_ns) =' "$dir/$corner.log"
  awk -v c=$corner '/^static .* phc_mv =/ { if ($NF > m || n == 0) m = $NF; n++ }
    END { printf "%s c_static_max_mv = %s (%d states)\n", c, m, n }' "$dir/$corner.log"
done
