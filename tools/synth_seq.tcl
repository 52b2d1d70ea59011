# ============================================================================
# synth_seq.tcl   Synthesis of seq onto the SG13G2 standard cells
# ============================================================================
# Run from the repository root:  TMPDIR=/tmp yosys -q -c tools/synth_seq.tcl
# Writes build/logic/seq.v (gate netlist) and build/logic/seq.spice.

set pdk     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $pdk/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set spice   $pdk/spice/sg13g2_stdcell.spice
set out     build/logic
file mkdir $out

# ---- read and elaborate ----
yosys read_liberty -lib $liberty
yosys read_slang rtl/seq.sv --top seq
yosys hierarchy -check -top seq
# EN_BIAS and EN_AMP are equal flops by design: keep them two cells
yosys setattr -set keep 1 w:en_bias_q w:en_amp_q %u %ci1 c:* %i

# ---- generic synthesis ----
yosys synth -top seq -flatten

# ---- map to kit cells ----
yosys dfflibmap -liberty $liberty
yosys opt_clean
yosys abc -liberty $liberty
yosys opt_clean -purge

# ---- constants from tie cells, one net per bit ----
yosys setundef -zero
yosys splitnets -ports
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# ---- report and write ----
yosys check -assert
yosys tee -o $out/seq_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out/seq.v

# ---- SPICE with the kit's pin order ----
exec python3 tools/netlist_spice.py $out/seq.v $spice $out/seq.spice \
    CLK RSTN EN CMDEC PHR_RAW PHT_RAW PHS_RAW HOLD PRESET EN_BIAS EN_AMP READY VALID \
    CMCLK CMCODE_0_ CMCODE_1_ CMCODE_2_ CMCODE_3_ CMCODE_4_ CMCODE_5_ CMHALF
