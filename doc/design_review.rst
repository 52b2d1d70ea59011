=============
Design review
=============

The plan was reviewed by reading, against the specification and its locked limits, before any
design work, and reviewed again later from the plan and the specification alone. Each finding is a
failing case worked through the plan. The table gives the case, its severity, the fix or the
reason for none, the test or run that covers it, and the figure that run gave, with the run that
made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 6 22 14 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DR1
     - A self-biased stage 1 of W*L >= 20 um^2 puts its pole below 2.5 f_u, and its current
       moves 4x over the corners while the regulation does not see it; long stage-3 devices slow
       the stage-3 gate to 27-60 ns.
     - high
     - Stage 1 current-biased from IBIAS at minimum length; stage-3 devices of 0.45 um length;
       A1 * A2 * Gm3 set for 50 MHz.
     - stab (pm_deg, fu_mhz) at every corner
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml stab --corner C
       --samples 0``; CI marks that day's CI run): CI: tt 48.6 MHz, 64.0 deg; ss 64.6 MHz, 50.4 deg
       (listed); ff no figure (see DR7); a run at ff with the earlier typical value gave 72.9 deg
   * - DR2
     - Stage 1's input capacitance lowers beta to 0.165, and gm1 of 1.4 mS leaves 85 C noise at
       260-327 uV.
     - high
     - gm1 >= 3.3 mS a half; beta budget 0.165.
     - noise at 27 C and 85 C
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml noise --corner
       tt_1p20V_27C --samples 0``; CI marks that day's CI run): 183 uV at 27 C, 187 uV at 85 C
       (limit 300); gm1 = 3.6 mS a half at the operating point
   * - DR3
     - Core-to-replica mismatch of stage 2 enters ln(Iq) multiplied by A2, so ten seeds miss the
       Iq band.
     - high
     - Low A2 at the quiescent point, stage-2 replica at K = 1, error amplifiers of low offset.
     - iq with 10 seeds at tt (the row) and at ss (a recorded run)
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml iq --corner
       tt_1p20V_27C``; CI marks that day's CI run): no-go: -48 % to +146 %, sigma 70 %, 9 of 10
       seeds outside +/-25 % at tt (listed); at ss (``signoff sim signoff/readout.toml iq --corner
       ss_1p08V_m20C``) 9 seeds gave -57 % to +158 % and one found no operating point
   * - DR4
     - Frames start at 2 us and stage 3 is off in every reset, so Iq at 2 us is zero and the
       start-up rows fail by construction.
     - high
     - EN raises both enables; a start-up reset, then a static hold; first frame at cycle 128;
       EN low parks the regulation on the wide-deadzone side.
     - startup at every corner
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml startup --corner C
       --samples 0``; CI marks that day's CI run): Iq at 2 us within 0.015 % (tt), 0.0014 % (ss),
       0.059 % (ff) of its final value; no oscillation (0.005 %, 0.0005 %, 0.02 % peak to peak)
   * - DR5
     - Iq cannot be read on a VDD pin that also carries stage 1, stage 2 and the replica.
     - medium
     - Stage 3 on its own supply pins.
     - iq through VDDOP, VDDON
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml iq --corner C --samples
       0``; CI marks that day's CI run): 1.68 uA a half at tt; -2.0 % at ss, +34 % at ff (listed)
   * - DR6
     - The first frames after READY start from undefined CMFB and ADC charge.
     - medium
     - In the hold, CMC sits at its bias, the CMFB caps are refreshed and the samplers are
       closed.
     - convert: first frame after READY is measured
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml convert --corner
       tt_1p20V_27C --samples 0``; CI marks that day's CI run): CI: held error 0.0076 % (tt), 0.039
       % (ss), 0.35 % (ff, listed); held values +428.5, -428.5, -428.5 mV at tt, first frame
       included
   * - DR7
     - .noise and .ac have no DC operating point in the transfer configuration, so a railed
       amplifier would pass silently.
     - high
     - Bench-only DC paths; no figure unless the operating point shows the outputs at
       VCM +/- 30 mV and Iq within 25 % of typical.
     - noise and stab operating-point checks
     - First cut, schematic, 2026-12-20 (``noise and stab commands above``; CI marks that day's CI
       run): CI: noise, outputs -0.93 mV (27 C) and -1.12 mV (85 C) from VCM, Iq 1.68 and 1.72 uA;
       stab, Iq 1.68 uA (tt) and 1.65 uA (ss) with outputs within 1 mV of VCM; at ff Iq is 2.25 uA,
       +34 %, so the check stops the bench and it gives no figure (listed)
   * - DR8
     - Emptying Cf at reset puts the output common mode at stage 1's trip point less Q_cm/Cf,
       near a rail at ss.
     - high
     - Cf never shorted; stage 1 auto-zeroed and the outputs reset to VCM; CMFB on the stage-1
       tail.
     - convert and inl print cm_mv; cm_pm row
     - First cut, schematic, 2026-12-20 (``convert and stab commands above``; CI marks that day's
       CI run): cm_pm 61.6 deg (tt), 71.6 deg (ff), 51.0 deg (ss); cm_mv (CI) -0.3 mV (tt), +174.9
       mV (ss), -189.2 mV (ff): the common-mode case S3, listed
   * - DR9
     - One trip-point node both reset the summing nodes and fed the replica, so each reset kicked
       the replica.
     - medium
     - The replica's own stage 1, never switched.
     - convert prints iq_frame_ua
     - First cut, schematic, 2026-12-20 (``convert command above``; CI marks that day's CI run):
       CI: iq_frame_ua 1.83 uA (tt), 1.82 uA (ss), 2.30 uA (ff), the larger half at the end of the
       reference's 400 ns transfer; the static iq bench gives 1.68, 1.65 and 2.25 uA
   * - DR10
     - Unequal excitation edges put about 0.4 pC of common-mode charge on each summing node.
     - high
     - Matched excitation muxes and loads; settling counted from t0 to the sampler opening.
     - settle prints the summing nodes' common-mode swing; switches prints the edge mismatch
     - First cut, schematic, 2026-12-20 (``signoff sim signoff/readout.toml settle --corner
       ss_1p08V_m20C --samples 0``; CI marks that day's CI run): CI: summing-node common-mode swing
       28.3 mV (tt), 105.9 mV (ss), 113.5 mV (ff); settling 0.030 % at ss; excitation edges within
       1.6 % (tt) and 9.3 % (ss) by the switches bench
   * - DR11
     - A second readout at 5 MHz for the 400 ns reference needs a 20 us start-up in CI.
     - medium
     - The reference is a frontend driven by bench phases in the same deck; front-end decks start
       from .op.
     - CI wall time printed by .ci/run
     - First cut, schematic, 2026-12-20 (``.ci/run``; CI marks that day's CI run): 1889 s on 8
       cores for the whole of .ci/run, of which 1860 s is ``signoff run``; the aim is 1800 s
   * - S1
     - The start-up reset ends before the biases are up, so the hold can begin with a wrong
       stored input and the start-up row can pass with stage 3 off.
     - high
     - The start-up reset lasts 32 cycles before the hold; the startup bench runs the same
       sequence and its final Iq is held to 25 % of typical.
     - startup (project row startup_final)
     - CI run of commit 373df16 (``bash .ci/run``, 2026-12-21), extracted core: startup_final
       within -1.1 to +3.0 % of typical; Iq at 2 us within 0.064 % (tt), 0.0011 % (ss), 0.73 % (ff)
       of final.
   * - S2
     - Both output stages share one supply pin, so the iq bench averages a +40 % half with a
       -30 % half.
     - high
     - Each half has its own VDDO pin (VDDOP, VDDON); iq reports the half further from typical.
     - iq, iq_mismatch
     - CI run of commit 373df16: iq, the half further from typical, +0.37 % (tt), -1.10 % (ss),
       +3.31 % (ff); iq_mismatch -17.9 to +13.2 % over ten seeds at tt.
   * - S3
     - One stage-1 tail cannot hold the output common mode under 130 fC of common-mode charge, and
       no row limits it.
     - high
     - Still open: stage 1 keeps one shared tail; the output common mode at sampling is now a
       row of the project's own.
     - convert (project row output_cm)
     - Closed by cmbal (M1). CI run of commit 373df16: output_cm -2.4 mV (ss), +1.2 mV (tt), -14.5
       mV (ff) at the worst frame of convert (limit +/-30 mV).
   * - M1
     - The output common mode lands 165-189 mV off VCM at ss and ff: cmim references against a
       fixed sensor put about 120 fC of common-mode charge on each summing node, and the
       auto-zeroed stage 1 undoes any CMC level between frames.
     - high
     - Common-mode charge balance (cmbal) on the summing nodes, its code found by a successive
       approximation in calibration frames before READY (cmcmp, seq); the CMFB trims the rest.
     - convert (project row output_cm, function); runs with C0 = 0.9 and 1.1 pF
     - CI run of commit 373df16, convert from EN with calibration: codes 43 (ss), 32 (tt), 20 (ff),
       output_cm -2.4/+1.2/-14.5 mV; function 0.055 % (tt), 0.159 % (ss), 0.264 % (ff), listed.
       CI run of commit 765ba4e (convert with 0.3 ns breakpoints over the measured transfers):
       codes 43/33/20, output_cm -2.4/-12.5/-14.4 mV, function 0.155/0.056/0.302 %, listed.
       Settle runs with C0 = 0.76/1.24 pF (codes 61/2, the ends of the range) and 0.9/1.1 pF at
       every corner held the output CM within -4.1 to +11.2 mV (schematic core;
       doc/design-notes.md, Corner and baseline runs).
   * - M2
     - Iq spreads with a sigma of 40-70 % under mismatch, 92 % of it from core-to-replica
       differences of stage 2.
     - high
     - A deadzone trim for each half, sampled in reset and hold, held in transfer.
     - iq_mismatch (10 seeds at tt), a recorded run at ss, the sensitivity table of the design
       notes
     - CI run of commit 373df16: iq_mismatch -17.9 to +13.2 % over ten seeds at tt (met); a
       recorded run of an earlier trimmed core at ss gave -16.8 to +18.7 % over nine seeds (one
       found no operating point); predicted sigma 5.9 % per half from the sensitivity table.
   * - M3
     - Iq is 34 % high at ff: reference mirrors at unequal drain voltages, a finite-gain error
       amplifier and the stage-3 drain voltage against its diode reference.
     - high
     - Matched unit mirrors at equal drain voltages, error amplifiers with at most 1 mV of
       residual, references that copy the stage-3 drain voltage.
     - iq and startup_final at every corner
     - CI run of commit 373df16, extracted core: iq +0.37 % (tt), -1.10 % (ss), +3.31 % (ff);
       core_iq of the core alone -1.1 to +4.9 %; startup_final within -1.1 to +3.0 %.
   * - M4
     - Loop phase margin 50 deg at ss: the stage-2 PMOS-gate driver's pole sits near 47 MHz
       against a 65 MHz crossover.
     - high
     - That pole raised to at least 2.5 f_u at the largest beta, paid for within the power budget.
     - stab (loop_pm) at every corner; power at tt
     - CI run of commit 373df16, stab with the extraction's wiring: loop_pm 68.8 (tt), 56.9 (ss,
       listed), 78.5 (ff) deg at 32.6/45.8/21.3 MHz; 65.1 deg at ss was reached with a resistor
       across stage 1 that left ff too slow to settle (doc/attempts/loop_pm.md).
   * - M5
     - Small auto-zero switches leave 5.5 mV of stage-1 residual at ss, so a held value moves
       0.9 % with its predecessor's sign, unseen by benches whose references share the short
       resets.
     - high
     - Auto-zero switches sized for at most 50 uV of residual at ss; convert's reference takes
       long resets.
     - convert (function), settle with both predecessors
     - Auto-zero switches NMOS 8 um / PMOS 4 um leave 1.6 to 7 uV at the end of a 60 ns reset at ss
       (a deck not kept); CI run of commit 373df16: function 0.159 % at ss (was 2.31 % with the small
       switches), what is left following settling (listed); 0.155 % in the CI run of 765ba4e.
   * - M6
     - The excitation muxes draw 63-69 uW from VEXC, which the README counted nowhere.
     - low
     - The power row stays on VDD; VEXC's power is printed apart.
     - power (p_vexc_uw)
     - power prints p_vexc_uw beside p_uw; CI run of commit 373df16: p_uw 465.6 uW on VDD (limit
       500), p_vexc_uw 73.3 uW from VEXC at tt; CI run of commit 765ba4e: 463.1 and 72.7 uW.
   * - M7
     - Phase gaps were measured on stand-in loads of a third of the real switch gates.
     - medium
     - The clkgen bench loads each phase with the cells it drives plus wire.
     - clkgen (project row phase_gaps) at every corner
     - CI run of commit 373df16, clkgen with the real loads, extracted core: phase_gaps 0.72 ns
       (ff) to 1.15 ns (ss) at the shortest gap (limit 0.5 ns).
   * - M8
     - VALID rises 0.4-0.7 ns before the sampler opens.
     - medium
     - VALID rises one edge after the sampler has opened.
     - the sequencer's Icarus bench; convert checks the order
     - CI run of commit 373df16, convert: VALID rises 19.4 to 19.7 ns after the sampler opens at
       every corner; the sequencer's Icarus bench (``make logic-sim``) passes.
   * - R1
     - A trim that drives both stage-3 gates to their references has no steady state, because the
       main loop already forces the two currents equal.
     - high
     - One trim a half of the deadzone width, moving the two gates in opposite directions.
     - startup and iq show the trims inside their range; stab includes the trim loops
     - CI run of commit 373df16: trims at -0.7 (tt), -9.3 (ss), -8.6 (ff) mV from mid-range on both
       halves (iq); trim loops 87.8/73.1/90.3 deg at tt/ss/ff (stab).
   * - R2
     - A 5-bit array of 20 fC steps leaves up to 30 mV of output common mode on one side.
     - medium
     - Six bits with a half-step offset, steps of at most 10 fC.
     - output_cm at every corner; the C0 runs of M1
     - Six bits with a half step, 4.1 fF units: CI run of commit 373df16, output_cm within -14.5 to
       +1.2 mV over the corners; C0 runs as in M1.
   * - R3
     - A trim range of +/-30 mV covers only a small share of the gate offsets.
     - high
     - A range of at least +/-80 mV, or a stage-2 offset cut by sizing so that the range covers
       3 sigma.
     - iq_mismatch prints each half's trim level
     - Trim range about +/-135 mV at 3 sigma of the stage-2 offset, estimated from the sensitivity
       table, not swept; the ten CI seeds at tt held Iq within -17.9 to +13.2 %.
   * - R4
     - Corner and mismatch budgets of +/-12 % and 8 % leave the Iq row marginal.
     - low
     - Corners +/-8 %, sigma at most 6 % per half, kept as budget targets.
     - iq at every corner; recorded mismatch runs at ss
     - Corners +3.3/-1.1 % (CI run of commit 373df16); sigma 8.4 % per half over ten seeds of an
       earlier trimmed core against the 6 % target (doc/design-notes.md, ra_core).
   * - R5
     - Raising the stage-2 pole by a three times lower load costs about 94 uW and breaks the power
       limit.
     - medium
     - Paid for by a smaller stage-3 PMOS or a scaled-down replica stage 2.
     - power at tt
     - CI run of commit 373df16: power 465.6 uW on VDD at tt (limit 500 uW); the stage-2 pole was
       raised by a doubled driver B on half its load, not by a lower PMOS-gate load.
   * - C1
     - The loop crosses over at 21.3 MHz at ff and 45.9 MHz at ss (2.16x): stage 1's gain goes as
       1/UT, the rhigh stage-2 loads move 2.1x with their corner and temperature, Gm3 at a
       constant Iq falls 1.26x from cold to hot; 60 deg at ss and 40 ns at ff cannot both hold.
     - high
     - rppd stage-2 loads; a quarter of each stage-3 reference from an rppd constant-gm generator;
       degeneration bypasses twice as large. Stage 1's tail in saturation at ss was not reached
       (its stack takes 0.987 of 1.08 V); stage 1's 1/UT remains.
     - stab (loop_pm, cm_pm, reg_pm) at every corner, with the gain and phase of each stage at
       the crossover; the attribution table in doc/design-notes.md, ra_core
     - Schematic core with the extraction's wiring, commit e68edf2 (``signoff sim
       signoff/readout.toml stab --corner tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0
       -j 3``): 68.0/62.7/71.9 deg at 36.2/46.2/29.0 MHz at tt/ss/ff, cm_pm at least 61.9 deg,
       reg_pm at least 72.2 deg. Attempts 14-23 in doc/attempts/loop_pm.md.
   * - C2
     - A reference current that rises with temperature moves Iq with the corners (-13/+20 % in
       the review's trial).
     - medium
     - The rising part is about a quarter of Iq; the rest stays on IBIAS.
     - iq at every corner and at the crossings; iq_mismatch (ten seeds); ten seeds at ss and ff
       in the design notes
     - Schematic, commit c4e2e9b (``signoff sim signoff/readout.toml iq --corner
       tt_1p20V_27C,ss_1p08V_m20C,ff_1p32V_85C --samples 0 -j 3 --schematic``): -1.0/-5.9/+9.1 %
       at tt/ss/ff, -6.1 to +8.0 % at the crossings (``signoff sim benches/crossings.toml iq``);
       the first cut's share of 0.445 gave +15.3 % at ff.
   * - C3
     - The sampler closes with the transfer onto the ADC's 1 pF, which still holds the previous
       sample: transfers after an opposite full scale start 61-63 % of full scale on the wrong
       side, and in 10 MS/s frames a held value depends on its predecessor by 0.16-0.19 % at ss.
     - high
     - A clear TG between ADCP and ADCN in the sampler on phase C, made by clkgen for about
       2.5 ns from the end of reset; the sampler closes only after C has opened. The sequencer
       has no edge before the end of reset, so C follows it rather than ending it, and the
       transfer keeps its length.
     - settle after both predecessors at every corner; frame_memory (convert, four frames) at
       every corner; phase_gaps includes PHS on against C off; the sampler bench's
       clear_left_pct
     - CI run of commit e3045a0: settle 0.028/0.042/0.027 % at tt/ss/ff, against
       0.070/0.429/1.073 % in the CI run of 765ba4e; frame_memory 0.0088/0.0049/0.0158 %
       (convert, five frames); clkgen: PHS closes 0.61-1.04 ns after C opens, C 2.43-2.72 ns
       wide.
   * - C4
     - Slewing is limited by one stage-3 device a corner: the 1/0.45 um PMOS at ss, the 4/0.6 um
       NMOS at ff (a gate ceiling of 0.37 V); slewing lasts 24 ns at ss and 34 ns at ff.
     - high
     - Stage-3 NMOS and its reference copies 6/0.4 um, the same gate area; the PMOS kept small.
     - settle prints the slewing time of each transfer
     - CI run of commit e3045a0, settle: slewing 12.0/18.0/19.2 ns at tt/ss/ff, against 24 and
       34 ns at ss and ff on the core of eda46a8 (doc/attempts/settling.md); the target of about
       15 ns is not reached at ss and ff.
   * - C5
     - The trims keep integrating their held error through the transfer: over a 400 ns transfer a
       hold node moves up to 0.59 V and the settle bench's reference drifts by 0.77 mV at ss.
     - high
     - Each trim's output devices reach their supplies through hold switches at their sources,
       closed only while the trim samples.
     - settle prints the hold nodes' move and the settled values of its equal-input transfers
     - CI run of commit e3045a0, settle: hold nodes within 2 mV from the sampling instant to
       400 ns; settled values of equal input within 6/72/28 uV at tt/ss/ff (768/177 uV at ss/ff
       on the core of eda46a8). In 10 MS/s frames the trims drifted (frames bench, 15 mV
       and -11.8 % of Iq at ff) until the preset of S1; convert at ff reads 0.075 % with it.
   * - C6
     - The overshoot row reads the 0.1 ns edge of the sampler's connection (4.9 % at tt, 6.7 %
       at ff), not the amplifier's step.
     - low
     - The clear removes the edge; settle reads the overshoot only after the sampler has closed.
     - overshoot (stretch) at every corner
     - CI run of commit e3045a0, settle: 1.39/2.70/0.025 % at tt/ss/ff (6.7 % at ff before);
       the 2.7 % at ss is the loop's ringing at 56 deg of margin.
   * - V1
     - A resistor ratio that tracks the paired corners (rppd loads over rhigh degeneration) swings
       the other way at the crossings (-20 C with bcs, 85 C with wcs): 53 MHz cold, 27 MHz hot.
     - high
     - The loads and the reference's resistor are rppd, so the part of Iq that goes as 1/R
       follows the loads; the degeneration stays rhigh, whose temperature coefficient is the one
       term against stage 1's 1/UT (in rppd it cost 5 deg cold). The two loop extremes are
       crossings in benches/crossings.toml.
     - stab and settle at the six crossings (``make crossings BENCH=stab``, ``BENCH=settle``)
     - Schematic core with the extraction's wiring, commit e68edf2 (``signoff sim
       benches/crossings.toml stab --corner NAME,... --samples 0 -j 4``): 26.7 MHz at ff, 1.32 V,
       85 C, wcs (the slowest; target 28) to 49.7 MHz with 60.6 deg at ss, 1.32 V, -20 C (target
       62, row 60); the plan's slowest case (ss, 1.08 V, 85 C, wcs) 32.1 MHz, its fastest (ff,
       1.32 V, -20 C, bcs) 66.6 deg. Settle at the crossings in doc/design-notes.md, Corner
       crossings.
   * - V2
     - With the trial's -13/+20 % corner shift and a mismatch sigma near 8 %, seeds reach +36 % at
       ff and -29 % at ss.
     - medium
     - The rising share sized for Iq within +-10 % at the corners (about 0.27); the rest of Gm3's
       spread is carried in C1's crossover figures.
     - iq at every corner; iq_mismatch at tt; ten seeds at ss and ff
     - Schematic, commit c4e2e9b: Iq -5.9 to +9.1 % over the corners (C2). Ten seeds of the first
       cut at tt: -10.2 to +14.0 %, sigma 6.3 % (schematic). The kept core's ten seeds on the
       extracted core (commit e68edf2, ``signoff sim signoff/readout.toml iq --corner C
       --samples 10``): -16.4 to +14.5 % at tt, +5.0 to +24.1 % at ff; at ss five seeds found no
       operating point (-22.6 to +10.7 % over the other five). Side P's sigma is 7.6 % by the
       linear sum (``make iq-sensitivity``), above the 6 % target.
   * - V3
     - A top-plate-sampling SAR ends its conversion with its top plates near each other, so a
       clear then discards nothing, and its bottom-plate reset at the next acquisition puts the
       previous sample back.
     - medium
     - The interface is stated: the ADC samples at PHS's fall and has returned its array to the
       sampling state before C begins, about 60 ns after the sampling instant and 40 ns after
       VALID (later than the 55 and 37 ns first planned, because C follows the end of reset).
     - the README's ports section; settle and convert hold the last sample on the testbench's
       1 pF a side, which stands for that state
     - Stated in the README, section Ports.
   * - S1
     - Readout sequence at ff: the trims climb from VSS after the start-up reset; Iq is 5.7 %
       off its frames value 2 us after EN.
     - high
     - PRESET holds the hold nodes at mid-range through the start-up reset; readout decks at
       trtol 1.
     - startseq, every corner
     - signoff sim at e979ccb: 0.501 / 0.318 / 0.659 % at tt/ss/ff (met).
