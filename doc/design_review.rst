=============
Design review
=============

The plan was reviewed by reading, against the specification and its locked limits, before any
design work, and reviewed again later from the plan and the specification alone. Each finding is a
failing case worked through the plan. The table gives the case, its severity, the fix or the
reason for none, and the test or run that covers it. Figures for each run are in doc/review.md.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A self-biased stage 1 of W*L >= 20 um^2 puts its pole below 2.5 f_u, and its current
       moves 4x over the corners while the regulation does not see it; long stage-3 devices slow
       the stage-3 gate to 27-60 ns.
     - high
     - Stage 1 current-biased from IBIAS at minimum length; stage-3 devices of 0.45 um length;
       A1 * A2 * Gm3 set for 50 MHz.
     - stab (pm_deg, fu_mhz) at every corner
   * - DR2
     - Stage 1's input capacitance lowers beta to 0.165, and gm1 of 1.4 mS leaves 85 C noise at
       260-327 uV.
     - high
     - gm1 >= 3.3 mS a half; beta budget 0.165.
     - noise at 27 C and 85 C
   * - DR3
     - Core-to-replica mismatch of stage 2 enters ln(Iq) multiplied by A2, so ten seeds miss the
       Iq band.
     - high
     - Low A2 at the quiescent point, stage-2 replica at K = 1, error amplifiers of low offset.
     - iq with 10 seeds at tt (the row) and at ss (a recorded run)
   * - DR4
     - Frames start at 2 us and stage 3 is off in every reset, so Iq at 2 us is zero and the
       start-up rows fail by construction.
     - high
     - EN raises both enables; a start-up reset, then a static hold; first frame at cycle 128;
       EN low parks the regulation on the wide-deadzone side.
     - startup at every corner
   * - DR5
     - Iq cannot be read on a VDD pin that also carries stage 1, stage 2 and the replica.
     - medium
     - Stage 3 on its own supply pins.
     - iq through VDDOP, VDDON
   * - DR6
     - The first frames after READY start from undefined CMFB and ADC charge.
     - medium
     - In the hold, CMC sits at its bias, the CMFB caps are refreshed and the samplers are
       closed.
     - convert: first frame after READY is measured
   * - DR7
     - .noise and .ac have no DC operating point in the transfer configuration, so a railed
       amplifier would pass silently.
     - high
     - Bench-only DC paths; no figure unless the operating point shows the outputs at
       VCM +/- 30 mV and Iq within 25 % of typical.
     - noise and stab operating-point checks
   * - DR8
     - Emptying Cf at reset puts the output common mode at stage 1's trip point less Q_cm/Cf,
       near a rail at ss.
     - high
     - Cf never shorted; stage 1 auto-zeroed and the outputs reset to VCM; CMFB on the stage-1
       tail.
     - convert and inl print cm_mv; cm_pm row
   * - DR9
     - One trip-point node both reset the summing nodes and fed the replica, so each reset kicked
       the replica.
     - medium
     - The replica's own stage 1, never switched.
     - convert prints iq_frame_ua
   * - DR10
     - Unequal excitation edges put about 0.4 pC of common-mode charge on each summing node.
     - high
     - Matched excitation muxes and loads; settling counted from t0 to the sampler opening.
     - settle prints the summing nodes' common-mode swing; switches prints the edge mismatch
   * - DR11
     - A second readout at 5 MHz for the 400 ns reference needs a 20 us start-up in CI.
     - medium
     - The reference is a frontend driven by bench phases in the same deck; front-end decks start
       from .op.
     - CI wall time printed by .ci/run
   * - S1
     - The start-up reset ends before the biases are up, so the hold can begin with a wrong
       stored input and the start-up row can pass with stage 3 off.
     - high
     - The start-up reset lasts 32 cycles before the hold; the startup bench runs the same
       sequence and its final Iq is held to 25 % of typical.
     - startup (project row startup_final)
   * - S2
     - Both output stages share one supply pin, so the iq bench averages a +40 % half with a
       -30 % half.
     - high
     - Each half has its own VDDO pin (VDDOP, VDDON); iq reports the half further from typical.
     - iq, iq_mismatch
   * - S3
     - One stage-1 tail cannot hold the output common mode under 130 fC of common-mode charge, and
       no row limits it.
     - high
     - Still open: stage 1 keeps one shared tail; the output common mode at sampling is now a
       row of the project's own.
     - convert (project row output_cm)
   * - M1
     - The output common mode lands 165-189 mV off VCM at ss and ff: cmim references against a
       fixed sensor put about 120 fC of common-mode charge on each summing node, and the
       auto-zeroed stage 1 undoes any CMC level between frames.
     - high
     - Common-mode charge balance (cmbal) on the summing nodes, its code found by a successive
       approximation in calibration frames before READY (cmcmp, seq); the CMFB trims the rest.
     - convert (project row output_cm, function); runs with C0 = 0.9 and 1.1 pF
   * - M2
     - Iq spreads with a sigma of 40-70 % under mismatch, 92 % of it from core-to-replica
       differences of stage 2.
     - high
     - A deadzone trim for each half, sampled in reset and hold, held in transfer.
     - iq_mismatch (10 seeds at tt), a recorded run at ss, the sensitivity table of the design
       notes
   * - M3
     - Iq is 34 % high at ff: reference mirrors at unequal drain voltages, a finite-gain error
       amplifier and the stage-3 drain voltage against its diode reference.
     - high
     - Matched unit mirrors at equal drain voltages, error amplifiers with at most 1 mV of
       residual, references that copy the stage-3 drain voltage.
     - iq and startup_final at every corner
   * - M4
     - Loop phase margin 50 deg at ss: the stage-2 PMOS-gate driver's pole sits near 47 MHz
       against a 65 MHz crossover.
     - high
     - That pole raised to at least 2.5 f_u at the largest beta, paid for within the power budget.
     - stab (loop_pm) at every corner; power at tt
   * - M5
     - Small auto-zero switches leave 5.5 mV of stage-1 residual at ss, so a held value moves
       0.9 % with its predecessor's sign, unseen by benches whose references share the short
       resets.
     - high
     - Auto-zero switches sized for at most 50 uV of residual at ss; convert's reference takes
       long resets.
     - convert (function), settle with both predecessors
   * - M6
     - The excitation muxes draw 63-69 uW from VEXC, which the README counted nowhere.
     - low
     - The power row stays on VDD; VEXC's power is printed apart.
     - power (p_vexc_uw)
   * - M7
     - Phase gaps were measured on stand-in loads of a third of the real switch gates.
     - medium
     - The clkgen bench loads each phase with the cells it drives plus wire.
     - clkgen (project row phase_gaps) at every corner
   * - M8
     - VALID rises 0.4-0.7 ns before the sampler opens.
     - medium
     - VALID rises one edge after the sampler has opened.
     - the sequencer's Icarus bench; convert checks the order
   * - R1
     - A trim that drives both stage-3 gates to their references has no steady state, because the
       main loop already forces the two currents equal.
     - high
     - One trim a half of the deadzone width, moving the two gates in opposite directions.
     - startup and iq show the trims inside their range; stab includes the trim loops
   * - R2
     - A 5-bit array of 20 fC steps leaves up to 30 mV of output common mode on one side.
     - medium
     - Six bits with a half-step offset, steps of at most 10 fC.
     - output_cm at every corner; the C0 runs of M1
   * - R3
     - A trim range of +/-30 mV covers only a small share of the gate offsets.
     - high
     - A range of at least +/-80 mV, or a stage-2 offset cut by sizing so that the range covers
       3 sigma.
     - iq_mismatch prints each half's trim level
   * - R4
     - Corner and mismatch budgets of +/-12 % and 8 % leave the Iq row marginal.
     - low
     - Corners +/-8 %, sigma at most 6 % per half, kept as budget targets.
     - iq at every corner; recorded mismatch runs at ss
   * - R5
     - Raising the stage-2 pole by a three times lower load costs about 94 uW and breaks the power
       limit.
     - medium
     - Paid for by a smaller stage-3 PMOS or a scaled-down replica stage 2.
     - power at tt
