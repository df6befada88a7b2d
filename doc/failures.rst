===========================
Trasens design failure log
===========================

Each entry gives what failed, its cause, and the fix or the next attempt.
Attempts at a limit of the specification are numbered, so that a limit
missed three times is visible as such.

Every figure here is from the schematic with estimated wire loads. The
runs named are those of the README's results (runs A and B) and run C:
``signoff sim`` of the offset bench at tt and ff_hot, the leakage bench at
ff_hot and the energy bench at tt on commit 9f4852b, the first committed
cut, on 2026-12-25. Figures marked as from a trial run come from runs on
circuits, or copies of them, that no commit holds; their logs were not
kept, and no commit reproduces them.

1. Sequencer
============

1.1 Clock-gating cell without reset
-----------------------------------

The first sequencer gated the clock with the kit's ``sg13g2_lgcp_1``, which
has no reset. Releasing RST_N while CLK was high and the latch still held
REN=1 raised PRE_N and pulsed TSTART in the middle of a cycle. The case was
found by reading the netlist, not by a run. Fix: a resettable latch
(``sg13g2_dllr_1``, open while CLK is low) followed by an AND gate. In a
trial run on a copy with the latch's reset tied high, the Icarus case
reset_during_read failed (12 failures, 60 unknown outputs).

1.2 TDONE must fall before the next edge
----------------------------------------

A trial run of the sequencer's drive bench with TDONE held past the next
rising edge kept the wordline enable cleared, and CLK to WL grew from 0.68
to 1.47 ns at tt. TDONE clears
the enable directly, so the timer must drop TDONE during precharge. The
timer takes TDONE from SAE, which falls once RBL is precharged again (0.3 to
0.7 ns after PRE_N falls).

2. Bitcell and timer
====================

2.1 First timer too slow
------------------------

With k = 3 and a detector of 0.6/0.3 um NMOS and 1.2/0.3 um PMOS, a trial
run of the timer's block bench gave WL to SAE of 0.64 ns at ss_hot against a budget of 0.6 ns, because RBL was already at
0.17 V when the detector crossed mid-rail. Fix: a 2.4/0.2 um PMOS in the
detector, a 1 um predriver NMOS, a 5 um SAE pull-up and k = 4, which give
0.454 ns at ss_hot in a trial run of the same bench.

3. Sense amplifier and output latch
===================================

3.1 Offset that followed the latch state
----------------------------------------

With the NOR latch's inputs straight on SO and SOB, the latch's Miller load
depended on its state, and a trial run of the amplifier's block bench
showed 13 mV of systematic offset that followed the previous read. Fix: one
inverter of fixed state on each side ahead of the NORs, after which the
same trial bench gave a nominal offset of 0.04 mV.

3.2 Offset sigma, attempt 1
---------------------------

The first cut gave an offset sigma over 30 fixed-seed samples of 7.92 mV
at tt and 13.85 mV at ff_hot in run C, against the limit of 8 mV at every
corner. Cause: the second stage
dominates. The inputs sit at VDD, so the input pair leaves saturation before
DI reaches the threshold of the output reset devices, and the first stage
gains only 1 to 2 at the trip point. In trial runs, an 8 um by 0.13 um
second-stage tail gave about 6 mV for the second stage but 104 nA of
leakage, and delaying SAE_N by 150 ps changed nothing. Next attempt: more first-stage gain at the
trip point and larger second-stage devices.

3.3 Offset sigma, attempt 2
---------------------------

Larger second-stage devices (tail 8/0.3 um with four fingers, latch PMOS
6/0.3 um and latch NMOS 3.3/0.5 um, each with two fingers) brought the
offset sigma at tt to 6.48 mV over the 30 fixed-seed samples of the offset
bench in run A, against the limit of 8 mV, but it stayed at 11.08 mV at
ff_hot in the same run. Cause at ff_hot: the first stage integrates DI for a
short time at a high tail current, so its gain at the trip point is about
(gm/I) times the voltage drop it allows, near 2, with the input pair at VDD
and a large overdrive. The second stage's offset is then divided by 2 only.
Next attempt: a lower first-stage tail current (a longer or narrower tail)
and a larger DI load, so that the first stage gains more before the second
stage trips.

4. Whole read path
==================

4.1 Column leakage, attempt 1
-----------------------------

The leakage bench gave 142 nA at ff_hot in run C, against the limit of
40 nA. A trial run with split supplies, with the 8 um by 0.13 um
second-stage tail of section 3.2 in place (249 nA in all), gave 42 nA in
the 16 cells, 28 nA through the precharge devices (the bitline leakage of
the same cells), 104 nA in the amplifier and 75 nA in the latch. The cells alone are over the limit. At ff, 1.32 V and
125 C an off sg13_lv NMOS leaks at least 1.7 nA at any width, narrow devices
leak more per um below 0.2 um, and longer channels leak more (trial runs
of one device at ff_hot). A 6T cell holds
two such NMOS off at full drain voltage (the access device on the 0 side and
the pull-down on the 1 side). Pull-downs of 0.2 to 0.3 um and pull-up L from
0.13 to 0.5 um gave at best 3.95 nA a cell, at a cell ratio of 1, in trial
runs of the cell's block bench. The cell was kept at 4.33 nA (same bench)
with a cell ratio of 1.5 for read stability. The
amplifier and latch leak through their minimum-length clocked devices.
Next attempt: longer or stacked off devices in the amplifier and latch. The
cells need an architectural change (floating or lowered bitlines in idle, or
a raised array VSS in idle), which needs its own review.

With the amplifier of offset attempt 2 (section 3.3), whose second-stage
devices have L of 0.3 and 0.5 um, the bench gives 166 nA at ff_hot in the
README's run A. No leakage attempt has been made since attempt 1.

4.2 Read energy, attempt 1
--------------------------

The energy bench gave 2.85 pJ at tt in run C against the limit of 2.5 pJ
(sequencer 0.95, timer 0.37, eight slices 1.53). The slice takes 0.19 pJ
against a budget of 0.12 pJ. A trial run of the whole circuit shows why:
once SAE fires, the input pair's
gate capacitance drags both data lines down (DL from 0.8 to 0.27 V and DLB
from 1.23 to 0.72 V within 0.5 ns at tt), and the column mux is still on,
so the selected bitlines are discharged far below the read split and
recharged in the next precharge. The split at SAE is also 416 mV at tt
(sens bench of run A),
four times what the sensing margin needs, so the timer fires later than it
must. Next attempt: less kickback from the amplifier and an earlier SAE.

Offset attempt 2 (section 3.3) raised the figure to 4.25 pJ in the README's
run A (sequencer 0.95, timer 0.51, eight slices 2.79 pJ): the larger
second-stage tail and latch add gate charge on SAE_N, SO and SOB in each of
the eight amplifiers, and the timer's SAE_N driver drives the larger tails.
This was a trade of energy for offset, not an energy attempt. The sizing is
to be taken from the front of energy against global Cpk, which is not built
yet.

5. Sign-off runs
================

5.1 Sensitivity bench past its time-out
---------------------------------------

A clean-clone CI run of commit 92462c6 with one job on each of eight cores
ended SIGNOFF FAIL: the sensitivity bench had not finished after the 20
minutes that the configuration gave it at tt and ss_cold, so margin_cpk
and offset_sees_stage2 had no value there. The three corners that finished
took 1175 to 1179 s, against 565 to 617 s in run A with six jobs: every
ngspice run went at about half speed on the loaded machine (a column bench
took 844 to 951 s against 389 to 443 s). Cause: a time-out set at twice one
run's time on a lightly loaded machine. Fix: 45 minutes for the bench, with
the reason beside it in the configuration; the figures are unchanged, and
run B in the README passed with the longest corner at 1104 s.
