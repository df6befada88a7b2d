=============================
Trasens design review record
=============================

1. Scope
========

The plan of the read path was reviewed before any circuit was drawn, and
again after a second reading of the plan and the specification. Each finding
below has a failing case that was worked through by hand or simulated, the
fix that was taken, and the test or run that now covers it. A finding whose
part is not built yet names the part that will cover it, and that part stands
in the pending list.

2. Findings on the plan
=======================

The table lists the findings of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Address and enable registers on one edge let the old wordline pulse
       as precharge ends, and TSTART lead the new wordline, so a read could
       start with split of the wrong sign.
     - high
     - Row decoded ahead of 16 one-hot select registers, wordline enable
       launched through a kit delay cell, every WL and TSTART through one
       NAND2 and one INV4.
     - ``rtl/seq.sv``; the column bench prints ``wl_glitch_pct`` (peak of
       every unselected WL and of RWL before its read) at every corner. The
       flow's check of the order and of CLK to WL is not built yet.
   * - R2
     - Column select unknown after power-up, so the reset test sees X on
       SEL0_N and SEL1_N.
     - high
     - RST_N clears the column register to column 0.
     - ``make seq_bench`` (``unknown_outputs``), cases power_up_reset,
       reset_during_read and reset_over_edge.
   * - R3
     - Load cells on the sequencer and timer supplies count read current
       and seven amplifiers twice.
     - high
     - Loads are real leaf cells on VDD_LOAD (seven amplifiers, fourteen
       precharge units, seven muxes) or gate-only kit NMOS (the other cells
       on each wordline). VDD_LOAD is printed beside the sum.
     - Energy bench, ``e_load_pj`` printed beside ``e_read_pj``.
   * - R4
     - Perturbing every device of the column and timer costs about 24
       minutes a corner.
     - high
     - Only the read cell, the whole timer, the discharge path of the
       active replica cells, the amplifier and the latch are perturbed, one
       ngspice session a block.
     - Sensitivity bench; its run time a corner is recorded in the README.
   * - R5
     - The error model compared transistors with transistors, so a fault in
       the model could not move its figure.
     - medium
     - The model predicts the split from the bitline slope and the timer
       window of block runs.
     - Not built yet (error model, pending).
   * - R6
     - The output latch has no reset, so a first read of its held value
       gives no clock-to-data time.
     - medium
     - One unmeasured read of the opposite value comes first.
     - Column bench; test ``test_warm_up_read_is_not_measured``.
   * - R7
     - The offset budget left out beta, dL and dW, and L of 0.2 um made dL
       the largest term.
     - medium
     - Input-pair L of 0.5 um, w and l perturbed on every device, and the
       propagated sigma held against the Monte Carlo sigma.
     - Sensitivity bench (``sigma_os_beta_mv``, ``sigma_os_dl_mv``,
       ``sigma_os_dw_mv``); the comparison with the offset row is in the
       README.
   * - R8
     - A 1 mV second stage costs most of the slice energy.
     - medium
     - The second stage gets its own share of the offset budget, and the
       integrating nodes count in the slice energy.
     - Sensitivity bench (``sigma_os_stage2_mv``); energy bench.
   * - R9
     - The path from clock to wordline had no margin at the slow corner.
     - medium
     - The sequencer gets 1.35 ns, and the flow is to be given the
       wordline load.
     - Sensitivity bench (``clk_wl_ns``); the flow's bound is not built
       yet.
   * - R10
     - No corner ran the slow NMOS hot.
     - medium
     - ss_hot is one of the five corners; the crossings run outside CI.
     - The locked corners. The crossing runs of every block are not all
       done yet (pending).
   * - R11
     - A cell flipped after its read by a half-select leaves the data right.
     - medium
     - Every run ends by comparing the 32 storage nodes with their start.
     - Column bench (``cell_flips`` counts in ``read_errors``); test
       ``test_wrong_read_and_flipped_cell_count``.
   * - R12
     - Leakage read while the amplifier's common source still charges.
     - medium
     - At least 2 us of idle, and the bench fails when the currents at
       1 us and 2 us differ by more than 5%.
     - Leakage bench; tests ``test_leakage_still_settling_fails`` and
       ``test_settled``.

3. Findings of the second reading
=================================

The second reading of the plan gave three more cases. Each was checked with
the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - If each step of the offset search drew new mismatch, the searched
       sigma would read about 35% low, and the 8 mV row could pass an
       amplifier that misses it.
     - high
     - The search steps the bitline sources by ``alter`` and runs the
       transient again, with no reset. A run of ngspice 45 with the kit's
       mismatch library and a fixed seed showed delvto and factuo unchanged
       through ``alter``, ``alterparam`` and ``reset``.
     - ``tests/test_mismatch_hold.py``; the search itself is tested on
       ideal comparators of known offset in
       ``tests/test_offset_search.py``.
   * - S2
     - Sensitivities read at the first stage cannot see the second stage,
       so the estimate reads low and favours the smallest latch.
     - high
     - The offset sensitivity is SO minus SOB at a fixed time early in
       regeneration, divided by the gain of the same quantity from the
       input.
     - The project's row ``offset_sees_stage2`` in the sign-off
       configuration holds ``sigma_os_stage2_mv``, the second stage's
       share, to at least 0.1 mV at every corner. In the README's runs A
       and B (schematic) it is 5.46 of 6.49 mV at tt, and the propagated
       sigma lies within 9% of the offset row's 30 samples at every
       corner.
   * - S3
     - The benches simulate the synthesised netlist, while the routed one
       has a clock tree and resized drivers, so PRE_N against WL and the
       sequencer's energy are unchecked.
     - medium
     - The benches are to take the sequencer from the flow's routed
       netlist with its extracted wire capacitance.
     - Not built yet: the OpenROAD flow is pending, and this rule is part
       of its description there.

4. Review of the first cut
==========================

The first cut was read as a whole circuit, with the waveforms of reads at
tt, sf_hot and ss_hot, and its revised plan was read once more by a
reviewer who had no part in it. The table lists the findings and what now
covers each. Runs are those named in the README; figures are from the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The wordline fell 390 to 620 ps after SAE, so the read bitline
       reached 0.04 V on every read.
     - high
     - TDONE from the detector into every wordline's and TSTART's last
       gate (a NOR2); SAE follows TSTART's fall.
     - Column bench, ``wl_fall_after_sae_ps`` and the project's row
       ``wordline_sae_skew`` (100 ps either way, every corner);
       ``tests/test_column_leakage.py`` checks the figure's sign and worst
       read.
   * - T2
     - The closed mux let the input pair drag the selected high bitline
       down by half a volt.
     - high
     - An isolation PMOS pair in the mux, opened by ISO from the output
       latch (SO or SOB) once the slice's amplifier has decided.
     - Column bench, ``bl_droop_mv`` at every corner. The droop before
       ISO is still about 0.26 to 0.34 V (README, run E).
   * - T3
     - Split four times what the margin needs.
     - medium
     - To come from the front of energy against Cpk.
     - Not met: the path from TSTART to the wordline's fall sets the
       window (design failure log, section 4.4); the front is pending.
   * - T4
     - SAE_N slow to reset.
     - medium
     - Printed at every corner.
     - Column bench, ``sae_n_margin_ns``.
   * - T5
     - The cells alone exceed the leakage limit with VSS at ground.
     - high
     - Sleep mode: array source on VSSA, footer and clamp
       (``cells/array_sleep.sp``), WAKE from the sequencer's REN latch.
     - Leakage bench with the whole array on the clamp; retention and
       wake-up benches with the project's rows ``retention_flips``,
       ``wake_read_errors``, ``wake_tcq`` and ``wake_vssa``; the
       sequencer's bench compares WAKE with the reference model.
   * - T6
     - Second stage dominates the offset at ff_hot.
     - high
     - Weaker first-stage tail; ISO from the latch, so that the mux stays
       closed until the amplifier has decided.
     - Offset row at every corner; ``stage1_gain`` printed by the
       sensitivity bench (the gain target of 4 is missed, design failure
       log, section 3.4).
   * - T7
     - CI near its 30-minute aim.
     - medium
     - Old block benches merged or removed, wall time printed by
       ``.ci/run``; later the offset search, the whole-read decks' time
       steps and the sens and model benches' sessions made cheaper (README,
       section 3.3).
     - README, run times of runs E and G, then over the aim; 1573 s in run
       U, ``.ci/run`` on a clean clone of commit 620ca87.
   * - T8
     - Data lines left floating at SAE starve the first stage.
     - high
     - The mux stays closed while the first stage integrates and until
       the latch has decided.
     - Offset and sensitivity benches run the real timer, mux and latch
       (``benches/amp_load.inc``).
   * - T9
     - A TDONE tap cannot end the wordline in 100 ps.
     - high
     - TDONE into the wordlines' last gates; three gates from the
       detector to every wordline.
     - ``rtl/seq.sv``; column bench as for T1.
   * - T10
     - Margin Cpk read the wrong window.
     - high
     - Split at the wordline's fall, slope before it, sigma_t of the
       wordline's window with the TDONE and TSTART path cells perturbed.
     - Sensitivity bench.
   * - T11
     - Energy budget did not add up.
     - high
     - Sequencer broken down by split supplies and cut to five
       flip-flops; the energy bench prints every line and one wake-up.
     - Energy bench (``e_seq_pj``, ``e_timer_pj``, ``e_slice_pj``,
       ``e_wake_pj``); the limit is still missed (design failure log,
       section 4.4).
   * - T12
     - Leakage budget could not be met line by line.
     - high
     - Clamp near 0.26 to 0.30 V, cells' bodies on the substrate,
       stacked first-stage tail, 0.3 um PMOS in the latch.
     - Leakage bench; still missed (design failure log, section 4.3).

5. Review of the latched sequencer
==================================

The flow put the routed sequencer's clock to wordline at 1.548 ns at the
slow corner, over the plan's 1.35 ns (design failure log, section 1.3). The
revision latches the row and column selects in the low half, drops the
enable's delay cell and splits the enable into three drivers. It was
reviewed against the specification and the plan alone, by working the read
sequence, reset and the falling edge through the routed netlist with
OpenSTA at the slow and fast corners. The table lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A read of column 1 after column 0: with the column in a flip-flop
       loaded at the rising edge, SEL0_N moved 1.02 ns after CLK at the
       slow corner, after the wordline had passed 10% of VDD (0.79 ns).
       The delay cell had hidden this before the revision.
     - high
     - The column select is latched in the low half as well, and held
       between reads. The select lines must settle before the next
       rising edge (an output delay in the flow's constraints).
     - ``flow/seq.sdc``; sequencer_setup_slack; the sequencer bench with
       its reference model, whose column now follows A[0] in the low half
       of a read cycle.
   * - L2
     - TDONE never rises and the address changes: the new row's select
       rises 0.38 ns after the falling edge at fast, against the enable's
       fall at 0.20 ns. A data check in the constraints covered only the
       enable's rise, and its multicycle was dropped when the flow wrote
       its own constraints.
     - medium
     - Both margins are read from the arrival times by the flow's report
       at each corner: enable_after_rows_ps and rows_after_enable_ps, each
       a project row with a minimum of 0.
     - seq_flow bench; rows enable_after_rows_ps and rows_after_enable_ps.
   * - L3
     - RST_N released 0.1 ns before a rising edge with REN high: the REN
       latch is still open and the column latch may miss its recovery
       time, so a read can start from column 0.
     - low
     - None in the logic. The datasheet requires RST_N to be released in
       the low half of the clock with REN low.
     - Datasheet, section 3.

6. Review of the read path on the schematic
===========================================

The read path at commit 04f1237 was read as a whole, with one read's
waveforms at tt, ff_hot and ss_cold from the energy bench, a 200-sample run
of the offset bench at ff_hot, a probe of the first stage's gain and a trial
of the drawn cells in the column; a reviewer who had no part in the plan's
revision then read it. The table gives each finding (U0 to U8), what was
done, and what now covers it. Figures of the read path are from run AB
(README, section 3) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U0
     - The isolated data line was lifted to 1.61 V at ff_hot when DI was
       restored before ISO fell.
     - medium
     - Clocked output reset on SAE_N, and a DI restore that waits for SAE,
       SO and SOB to be low (design failure log, section 3.10).
     - Column bench, ``dl_above_vdd_mv`` and ``dl_below_vss_mv``, rows
       data_lines_above_vdd and data_lines_below_vss (100 mV, every corner);
       ``tests/test_column_leakage.py``.
   * - U1
     - A PMOS decision stage would leave both decision devices on against
       the latch after the decision.
     - high
     - The PMOS decision stage was not taken (design failure log, section
       3.7). In the ratioed stage DI falls to VSS after the decision and
       turns the output reset devices off.
     - Column bench, ``slice_ua_after_decision``, row
       slice_current_after_decision (5 uA, every corner).
   * - U2
     - A quartered second stage misses the offset row.
     - high
     - Confirmed by trials (12.6 mV propagated at half width, 19.8 mV at a
       quarter); the second stage keeps the first cut's sizes.
     - Sensitivity bench's per-device offset shares; sweep points r2 and r3
       of run AF (``make pareto``: 10.6 and 13.2 mV propagated at ff_hot),
       README, section 4.3.
   * - U3
     - Sensitivities read from DI minus DIB miss the second stage.
     - medium
     - They are read from SO minus SOB. At every corner the second-stage
       device with the largest threshold share is moved by three sigmas and
       the offset search runs with and without it.
     - Sensitivity bench, ``stage2_check_err_pct`` (0.04 to 1.7% over the
       five corners in run AM); row offset_sees_stage2.
   * - U4
     - A 15% gate on 30 samples fails by chance one time in four.
     - medium
     - The propagated sigma is compared with 200 fixed-seed samples at tt
       and ff_hot, outside CI.
     - ``make offset_mc``: 9.80 mV at ff_hot and 5.14 mV at tt over
       200 samples (runs AD and AE), propagated -5% and -8%.
   * - U5
     - The timer's budget was out of reach.
     - medium
     - The named savings were measured: stopping the replica bitline at the
       detector's trip cost 13 fJ more than it saved, and the SAE_N load is
       unchanged with the second stage (design failure log, section 4.6).
     - Energy bench, ``e_timer_pj``; pending row read_energy.
   * - U6
     - The offset row passes by its draw.
     - high
     - Confirmed: seven variants of the amplifier drew 6.79 to 10.55 mV at
       ff_hot on the row's samples (design failure log, section 3.9).
     - ``make offset_mc``; the offset row; pending list.
   * - U7
     - A first-stage gain of 4 at the trip is out of reach at ff_hot.
     - high
     - The target is 80% of the first stage's own peak; the bench prints
       both and their ratio.
     - Sensitivity bench, ``stage1_gain``, ``stage1_peak`` and
       ``stage1_gain_ratio``; pending row stage1-gain while a corner misses.
   * - U8
     - The drawn amplifier misses clock to data in the column.
     - high
     - The revised amplifier is drawn with one SAE track and no SAE,
       SAE_N, SO or SOB wire beside DI or DIB, and every read bench
       simulates the extracted core; the output latch was resized for the
       extracted amplifier's later decision (design failure log, section
       4.9).
     - Column bench, clock_to_data at every corner: 3.34 ns at ss_hot on
       the extracted core (run AR).

7. Review of the amplifier's revision
=====================================

The revision of section 3.8 of the design failure log (ratioed second stage
kept, output reset on SAE_N, DI restore after both outputs) replaces the
plan's PMOS decision stage, so it was reviewed before it was built, by a
reviewer who had no part in it and was given only the specification, the
plan's revision after the drawn core and the proposed change. The reviewer
built small decks of its own. The proposal then had the second stage at
half width, which V1 to V3 rejected; the table gives the findings and what
was done.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At half width the second stage's offset share at ff_hot rose from
       8.8 to 13.1 mV.
     - high
     - The second stage keeps the first cut's areas.
     - Sensitivity bench per-device table; ``make offset_mc``; offset row.
   * - V2
     - The idle amplifier drew 27.4 nA at ff_hot, half of it through two
       series PMOS tails.
     - high
     - A single 8/0.3 um tail is kept for speed; the amplifier draws 41 nA
       idle, from the tail and the output reset devices' gate current
       (design failure log, section 4.7).
     - Leakage bench, ``i_amp_na``; pending row leakage.
   * - V3
     - The energy claim came from the fixture, not the energy bench.
     - high
     - Energy is quoted from the energy bench's split supplies only.
     - Energy bench, ``e_amp_pj``; pending row read_energy.
   * - V4
     - A four-deep restore left DI at 0.90 V of 1.08 V at ss_hot at the
       next SAE.
     - medium
     - The restore is three devices deep. With 0.6 um devices a trial
       column run at ff_hot showed DI within 1 mV of VDD 2.5 ns after the
       restore began; the 0.4 um restore taken was not measured there.
     - Column bench, ``di_below_vdd_at_wl_mv`` (DI and DIB as each read's
       wordline opens), project row integrators_restored; pending while
       over its 10 mV.
   * - V5
     - Unequal loads on SO and SOB gave a mean offset of 4.6 mV.
     - medium
     - The two restore stacks take SO and SOB in opposite orders.
     - Sensitivity bench, ``offset_mean_mv``; no row holds it.
   * - V6
     - Clock to data with the drawn core would miss 3.5 ns.
     - medium
     - As for U8.
     - Column bench, clock_to_data: 3.34 ns at ss_hot on the extracted
       core (run AR); wake_tcq 3.48 ns there.
   * - V7
     - The proposal's figures did not use the bench's definitions.
     - low
     - The README quotes the sensitivity bench's figures.
     - README, sections 3 and 4.
   * - V8
     - Replacing the plan's items dropped checks (SAE_N fall time, gate
       area at VDD between reads).
     - low
     - The data-line and post-decision rows stand. The column bench prints
       SAE_N's fall time; the gate-area rule is not printed.
     - Column bench, ``sae_n_fall_ps``, project row sae_n_fall (pending while
       over its 250 ps); pending row idle-gate-area.
