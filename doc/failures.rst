===========================
Trasens design failure log
===========================

Each entry gives what failed, its cause, and the fix or the next attempt.
Attempts at a limit of the specification are numbered, so that a limit
missed three times is visible as such.

Every figure here is from the schematic with estimated wire loads, except
in sections 4.9, 4.10 and 5.7 to 5.9, which give figures of the extracted core. The
runs named are those of the README's results (runs A, B, D, E and G), run F
of the crossing runs, and run C:
``signoff sim`` of the offset bench at tt and ff_hot, the leakage bench at
ff_hot and the energy bench at tt on commit 9f4852b, the first committed
cut, on 2026-12-25. Runs AA and AB are ``.ci/run`` on clean clones of
commits 3d2d385 and 844697c with an empty HOME (README, section 3), and
runs AO and AQ ``signoff sim`` runs of one bench at one corner on commits
c59d9dd to c29d859 and on copies of them with one change each (README,
section 3.3). Figures
marked as from a trial run come from runs on circuits, or copies of them,
that no commit holds, or from ``signoff sim`` runs of one bench while the
design was changing; their logs were not kept, and no commit reproduces
them.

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

1.3 Clock to wordline over its budget once routed
-------------------------------------------------

The first pass of the sequencer through the kit's OpenROAD flow gave 1.548
ns from CLK to a wordline at the slow corner, against the plan's budget of
1.35 ns, so the setup slack was -0.198 ns. The path ran through two clock
tree buffers (0.27 ns), because the read gate hung on the net that the tree
was built on, then the delay cell that held the enable behind the row
flip-flops (0.25 ns), and a buffer that the flow put on the enable's 17
loads (0.15 ns). Taking the read gate off the tree alone would have let the
enable overtake the row flip-flops. Fix: the row predecodes are held by
latches open while CLK is low, so the selects settle in the precharge half
and the delay cell goes; the enable has three drivers of at most seven loads
and a NAND2_2 in front of them; every latch and register takes its clock
from one buffer, where the clock is defined, so the tree is built behind it.
A make flow run of the revision gave 0.994 ns at slow and 0.445 ns at fast,
and the selects settle 4.5 ns ahead of the enable. With the column
latch of 1.5, run K gives 1.008 ns at slow.

1.4 Floorplan too narrow for the power grid
-------------------------------------------

With fewer and smaller cells after 1.3, the flow's floorplan at 30% core
utilisation was 52.9 um wide, and the kit's power grid stopped
(PDN-0185): its TopMetal2 straps need 67.2 um. Fix: 15% utilisation.

1.5 Column select after the wordline
------------------------------------

With the row selects latched and the delay cell gone (1.3), the column
select was still a flip-flop loaded at the rising edge. A review of the
revision, with OpenSTA on the routed netlist, put SEL0_N at 50% 1.02 ns
after CLK at the slow corner, after the wordline had passed 10% of VDD
(0.79 ns), so both column pairs sat on the data lines while the split
developed. The delay cell had hidden this before. Fix: the column is
latched in the low half too and held between reads, and the flow's
constraints require the select lines to settle before the next rising
edge. The same review found that the data check on the row selects paired
edges of the wrong cycles (-5.5 ns of setup slack in the next make flow
run) and never checked the enable's fall, so both margins are now read
from arrival times (design review record, section 5).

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

3.4 Offset sigma, attempt 3
---------------------------

The aim was a first stage that gains at least 4 when the second stage
trips. Trial runs of the amplifier in its shared load (mux, timer and seven
load amplifiers) on copies of the cell showed why the first cut gains about
2 there. The bitlines hold the input pair's gates near VDD, so the pair
leaves saturation once DI falls to about 0.8 V, and the difference on DI
collapses below about 0.65 V. The peak gain, 4 to 5 at tt, is reached with
DI near 0.8 V, but the output reset devices of the second stage release
only near their threshold (about 0.45 V), and a PMOS second stage driven by
DI turns on only below about 0.75 V. Three second stages that trip earlier
were tried:

* Narrow, long output reset devices (0.3/1 to 0.3/2 um) with a stronger
  latch PMOS tripped with DI near 0.9 V at tt, but their channel charge
  coupled the falling DI into SO and SOB with the wrong sign, so inputs of
  +5 and +30 mV read as 0. At ff_hot such stages tripped before the first
  stage had gained at all.
* Short reset devices (0.3/0.13 and 0.5/0.13 um) with a weak first-stage
  tail read correctly at tt, with a gain of 3.0 to 3.6 at the trip, but the
  offset bench gave 10 samples spread beyond 40 mV at ff_hot, because the
  small second stage's own offset was not divided down enough.
* A PMOS-input second stage stacked on the latch PMOS tripped only with DI
  below 0.6 V.

The first cut's second stage was kept, with a 0.5/0.5 um first-stage tail
in place of 1/0.13 um, which slows the integration, and with ISO taken from
the latch (section 3.5). A trial run of the offset bench on the committed
circuit gave 6.87 mV at ff_hot over 30 fixed-seed samples, as did run E,
with 3.81 to 4.69 mV at the other corners (README, section 3). The gain at the trip,
``stage1_gain`` of the sensitivity bench, stays under 4, so the plan's gain
target is missed while the specification's limit is met.

3.5 Isolation during the decision
---------------------------------

ISO was first made in the timer, from a replica of the first stage
followed by three inverters. At ff_hot it opened the selected mux within
0.1 ns of the decision, and close to the trip point, where the latch
resolves slowly, it opened before the decision. The data lines were then
left at a few fF while the latch was still resolving, so the input pair's
kickback moved them unequally, and the search of the offset bench found a
trip point that followed ISO's timing. Trial runs over 30 samples at ff_hot
gave 6.10 to 10.65 mV for variants that differed mainly in where ISO fell
(4.77 mV with two more inverters of long channels in the ISO path), and
the later ISO added 0.5 ns to clock to data at ss_hot (3.52 to 3.57 ns,
over the limit of 3.5 ns). Fix: ISO comes from the output latch, as SO or
SOB, so each slice's mux opens once its own amplifier has decided and stays
closed while it has not. The timer's replica stage and the ISO line across
the bank went. A trial run then gave 6.87 mV at ff_hot and clock to data
of 3.26 ns at ss_hot.

3.6 Propagated offset sigma high at ff_hot
------------------------------------------

In run E the sensitivity bench propagates 8.80 mV of offset sigma at
ff_hot, against 6.87 mV over the offset row's 30 fixed-seed samples, a
difference of 28% where the plan allows 15%. At the other four corners the
two agree within 9%. The excess is in the second stage's share (8.03 of
8.80 mV), and ff_hot is the corner with the least first-stage gain at the
trip (``stage1_gain`` 2.51). The sensitivities are read from SO minus SOB
at a fixed time early in regeneration, while the offset search finds the
input at which the decision turns, where the latch resolves slowly and
the first stage's gain has collapsed further. Not yet mended: the next
step is to read the sensitivities at the moment the latch decides.

3.7 Second stage with PMOS decision devices
-------------------------------------------

The plan's revision moved the decision onto PMOS devices whose gates take
DI and DIB, in series with the latch PMOS under a clocked PMOS tail, so
that the second stage would decide while the input pair is still
saturated. Trial runs on copies of the amplifier in the offset bench's
fixture (mux, real timer, seven load amplifiers and the output latch,
inputs at VDD and 4 mV below) showed the opposite. In this kit |V_Tp| is
about V_Tn, so the decision devices conduct only once DI has fallen to
0.47 V at tt, 0.37 V at ss_cold and 0.64 V at ff_hot, where the first
stage's differential output has already collapsed. Over eight sizings the
first stage gained 0.16 to 0.84 at the trip, against its own peak of 2.7 to
9.9 with the second stage's tail held off. One sizing (4/0.2 um decision
pair) gave an offset sigma of 8.93 mV at ff_hot over the offset row's 30
samples (8.54 mV propagated) and SAE to DOUT of 2.35 ns at ss_hot, against
1.58 ns for the first cut in the same fixture, which puts clock to data
near 3.9 ns. It drew a third of the first cut's charge (112 against 362 fC
a read at tt in the fixture). The form stays in the sizing sweep as a
family of its own (``benches/pareto/sense_amp_pmos.sp``), and the read path
keeps the ratioed second stage of section 3.8.

3.8 Revised amplifier
---------------------

The first cut's ratioed second stage trips where the latch PMOS current
overcomes the output reset devices, which in the same fixture came at 0.89
(tt), 0.93 (ff_hot), 0.84 (ss_hot) and 0.56 (ss_cold) of the first stage's
own peak gain: near the peak already, except at ss_cold, where it trips
before the peak. The revision keeps it and changes what surrounds it: a
first-stage tail of two short devices in series (leakage, section 4.7), a
clocked output reset on SAE_N and a DI restore that waits for both outputs
(section 3.10), and a 4 um SAE_N pull-up in the timer. Trials of smaller
second stages did not hold the offset or the speed. At half and a quarter
of the widths the charge fell to 169 and 137 fC a read in the fixture, but
the propagated offset sigma at ff_hot rose to 12.6 and 19.8 mV. Latch PMOS
of 0.6 um length, or two PMOS tails in series, moved the trip to a tenth or
a quarter of the peak and slowed SAE to DOUT at ss_hot by 0.5 to 1.5 ns. A
wider input pair (10/0.5 um) raised the gain at the trip at ff_hot from 2.7
to 3.5 but raised the propagated sigma too (10.0 against 9.4 mV with the
same second stage), because the latch PMOS then carried more. The second
stage keeps the first cut's sizes.

3.9 Offset row decided by its draw
----------------------------------

The offset row's 30 fixed-seed samples draw every device of its fixture in
netlist order, so a change of one device gives the amplifier another set of
draws. Seven trial variants of the amplifier, differing by one to six small
devices and with propagated sigmas within 6% of each other, gave 6.79 to
10.55 mV at ff_hot over the row's samples. The first cut gave 6.91 mV there,
8.08 mV over 200 samples on another seed, and 8.81 mV propagated. A design
whose sigma is near 8 mV therefore passes or fails the row by its draw, and
the 200-sample runs of ``make offset_mc`` judge it: the revised amplifier
gives 9.80 mV at ff_hot and 5.14 mV at tt over 200 samples (runs AD and AE,
README, section 4.2), against 9.31 and 4.71 mV propagated.
Lowering the sigma itself needs more area on the latch PMOS and the output
reset devices (section 3.8), which the clock-to-data row does not leave
room for on the schematic, and the drawn core will take more of it.

3.10 Data line lifted above VDD
-------------------------------

After the decision the isolation pair leaves DL and DLB floating, and the
input pair pulls them down to 0.2 to 0.7 V. When DI was restored in the low
half, the input pair's channel charge lifted the floating data line above
VDD before ISO fell: 305 to 399 mV above VDD over the five corners in the
column bench on the first cut (a trial ``make column`` on a copy of commit
abf2e2a). Fix: small clocked devices reset SO and SOB when SAE_N rises, so
ISO falls first, and DI is restored by PMOS stacks gated by SAE, SO and SOB,
so it rises only once both outputs are low. The restore is then coupled
into a data line that is reconnected to its precharged bitline through the
mux, and its speed sets the lift: 0.6 um restore devices gave 116 mV at
ff_hot, 0.3 um 76 mV, in trial column runs. The restore uses 0.4 um.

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

4.3 Column leakage, attempt 2
-----------------------------

The array now sleeps between reads (architecture section 10, item 5): the
cells and replica cells take their sources from VSSA, a footer ties VSSA to
VSS while WAKE is high, and a diode-connected 0.5/0.13 um clamp holds VSSA
near 0.26 to 0.30 V asleep. The first version tied the cells' NMOS bodies
to VSSA, which a p-substrate process does not allow and which removed the
body bias that the sleep mode relies on. A trial run of the new leakage
bench (the whole array's source current on the clamp) with that fault gave
151 nA at ff_hot: 36 nA in the cells, 66 nA in the amplifier and 49 nA in
the output latch. With the bodies on the substrate the cells take 19 nA.

Per-device currents of the idle amplifier and latch at ff_hot (a trial
operating-point run) showed three causes: the 0.5/0.5 um first-stage tail
(25 nA, because a longer NMOS channel leaks more in this kit), gate
tunnelling of the output reset devices (about 6 nA per square micron at
1.32 V, 20 nA for the two), and the second-stage tail PMOS (16 nA). In the
latch the 0.13 um PMOS that are off between reads took 30 nA. The latch's
PMOS that are off between reads went to 0.2 and 0.3 um. A 2/0.13 um switch
under the first-stage tail cut its share to 4 nA and gave 82 nA in all in
a trial run of the leakage bench, but the longer amplifier no longer met
the kit's latch-up spacing (LU.b) in its drawn form, so the switch was left
out of the committed cell. Run E gives 109 nA against the limit of
40 nA, with VSSA at 262 mV. The floor left is the cells (19 nA), the reset devices'
gate current, the first-stage tail and the second-stage tail. Next
attempt: the eight amplifiers powered down asleep, with SO and SOB held
low, which is an architecture change that needs its own review.

4.4 Read energy, attempt 2
--------------------------

A trial run with the sequencer's cells on six supplies split its 0.955 pJ
into flip-flops 0.366, clock buffer 0.125, PRE_N driver 0.129, wordline and
TSTART drivers 0.108, decode 0.007 and the rest 0.220 pJ. The 16 one-hot
row registers clocked every cycle were the largest share. Registering the
4-bit row address and decoding after it (5 flip-flops) gave 0.671 pJ in
the same split run, but the decode then set the wordline's rise on every
change of row (CLK to WL 1.37 ns at ss_hot against 1.10 ns). The sequencer
now registers two one-hot predecodes of two bits each (9 flip-flops), which
each wordline's first gate, now a NAND3, merges with the enable: CLK to WL
stays at 1.10 to 1.17 ns at ss_hot, and the sequencer takes 0.765 pJ in a
trial run of the energy bench. The window now ends with the wordline, and
the selected mux opens after the decision.

The energy bench gives 4.53 pJ at tt in a trial run before ISO moved to
the latch (sequencer 0.76, timer 0.88, eight slices 2.88 pJ), against the
limit of 2.5 pJ. Run E gives 4.32 pJ (sequencer 0.76, timer 0.67, eight
slices 2.88 pJ). A split of the slice's supply gave 0.28 pJ of its 0.36 pJ
in the
amplifier, most of it crowbar current through the 8 um second-stage tail
while the output reset devices are still on, and 0.04 pJ in the bitlines.
Two findings limit what the window can save: the path from TSTART through
the replica wordline, the replica bitline, the detector and TDONE to the
wordline's fall takes about 370 ps at tt whatever the replica ratio (split
512 to 644 mV for 16 to 4 active replica cells), and the bitlines are a
small share of the energy anyway. A trial run with SAE_N taken from the
timer's replica of the first stage, so that the second stage starts later,
cut the amplifier's charge by a third but delayed the decision by 0.45 ns.
The timer's replica stage for ISO, now gone, also drew charge on every
read. Next attempt: the second stage sized from the front of energy against
offset, with its crowbar cut by a later SAE_N, and the replica wordline
taken from TSTART directly.

4.5 Wordline against SAE at the slow corners
--------------------------------------------

The column bench's new figure ``wl_fall_after_sae_ps`` gave -92 ps at
ss_cold and -91 ps at ss_hot in trial runs, within the row's 100 ps but with
little margin: the wordline falls before SAE because TSTART carried a dummy
wordline's cells on top of the timer's own gates on it, so it fell later
than the wordlines, and SAE carried the timer's replica stage for ISO.
Without the dummy cells and the replica stage a trial run at ss_hot gave
-62 ps.

4.6 Read energy, attempt 3
--------------------------

The energy bench now splits the slice's supply into the bitlines (columns,
precharge and mux), the amplifier and the output latch. On the first cut at
tt it gave sequencer 0.92, timer 0.70, bitlines 0.33, amplifiers 2.23 and
output latches 0.33 pJ (a trial run on a copy of commit abf2e2a): the eight
amplifiers took half of the read. Each saving was named and measured before
it was kept:

* In the low half the restored DI turned the output reset devices on while
  SAE_N, rising through a 1 um pull-up into eight 8 um tails, still held
  the second-stage tail half on. Resetting the outputs on SAE_N and
  restoring DI only after both outputs are low (section 3.10), with a 4 um
  SAE_N pull-up, took the amplifiers from 2.23 to 1.29 pJ. The pull-up
  itself costs the timer about 0.05 pJ.
* Stopping the replica bitline at the detector's trip (RWL through a NAND2
  with DET_N) cost 13 fJ more than it saved, because the NAND's gates on
  TSTART and DET_N outweigh the replica bitline's swing. It was not kept.
* Smaller second-stage tails, the other timer saving named, need a smaller
  second stage, which the offset row does not allow (section 3.8).

Run AB gives 3.43 pJ (sequencer 0.92, timer 0.77, bitlines 0.32, amplifiers
1.25, output latches 0.17 pJ), against 4.50 pJ in run U. What stands in the way: the amplifier's second
stage keeps the first cut's areas for the offset row, so its tail's gate
charge on SAE_N and its crowbar current before the trip remain, and DI and
DIB still fall to VSS after each decision. The sequencer's 0.92 pJ (clock
tree, latches and routed wires) was not reworked. This is the third attempt;
the row stands open with this figure.

4.7 Column leakage, attempt 3
-----------------------------

The table gives the idle current of the revised amplifier alone at ff_hot
(SAE low, SAE_N high, DL and DLB at VDD, mean over 0.8 to 1 us of a
transient), found by replacing one group of devices at a time with minimum
devices in a trial deck of its own.

.. list-table::
   :header-rows: 1

   * - Devices
     - State between reads
     - Current
   * - output reset devices XMN5, XMN6 (1.65 um2 each)
     - gate at VDD over a grounded channel
     - 20.4 nA
   * - second-stage tail XMPT (8/0.3 um)
     - off, full supply across it
     - 16.5 nA
   * - first-stage tail, restore stacks, latch devices
     - two off devices in series, or no voltage across
     - 4.5 nA
   * - input pair, clocked output reset
     - on, channel near its gate or at ground with a small gate
     - under 0.05 nA
   * - whole amplifier
     -
     - 41.4 nA

The first cut's 0.5/0.5 um first-stage tail took 25 nA; two 0.5/0.13 um
devices in series take about 1 nA, and the amplifier fell from 65.7 to
41.6 nA in the leakage bench. Run AB gives 65.8 nA (cells 19.8, amplifier 41.4, output latch 4.6 nA),
against 109 nA in run U. What stands in the
way: the output reset devices carry 3.5 mV each of the offset at ff_hot and
their gates sit at VDD over a grounded channel between reads (about 6 nA per
um2), and the second-stage tail must stay short and wide for the trip and
clock to data (section 3.8). The PMOS decision stage has neither current
but misses clock to data (section 3.7). The output latch took 23.9 nA. It is now a NAND latch whose set-side node is
DOUT itself, every NMOS that is off between reads has a second off NMOS in
series, and every PMOS that is off alone has a channel long enough for
under 1 nA at ff_hot. Its idle current at ff_hot is 4.69 nA with DOUT high
and 4.60 nA with DOUT low, from the device current vectors of a trial bench
of its own: the two ISO pull-ups 0.91 nA each, the input inverters 0.55 nA
each, the set and reset pull-ups up to 0.91 nA, the keepers 0.24 to 0.72 nA.
A variant at 3.7 nA left ISO 180 to 270 ps later at the slow corners
(section 3.5 ties ISO's timing to the offset), and was not taken; SO to DOUT
and SO to ISO moved by at most 30 ps at ss_cold and ss_hot. This is the third
attempt; the row stands open with the figure above.

4.8 Slice current after the decision
-----------------------------------

Run AB gave 9.43 uA at ss_hot 1 ns after the decision, against the project
row's 5 uA (ss_cold 5.57, sf_hot 6.24 uA). Read from run AC's column
waveforms at ss_hot, pattern 0: at that moment the bitlines' supply drew
0.06 uA and the amplifier's 0.7 to 0.8 uA, and the output latch's 8.5 to
8.7 uA after every read of 1, with DOUT at 0.97 V of 1.08 V, and 2.8 uA
after every read of 0, with DOUT at 0.18 V. Cause: the latch's set-side
pull-up XMPD, 0.3/0.35 um for leakage (section 4.7), charged DOUT, the
flip-flop's D pin and 4 fF of wire slowly at the slow corners, and the
latch's gates on DOUT conducted while it was still short of VDD. Fix: XMPD
0.6/0.35 um; the latch's idle current at ff_hot rose from 4.6 to 5.1 nA in
the leakage bench (run AM). Trial column runs of
pattern 0 (run AG, on a copy of commit 97a794e with that one change) gave
3.98 uA at ss_hot, 2.42 uA at ss_cold and 3.37 uA at sf_hot, DOUT at 1.064
V 1 ns after each read of 1 at ss_hot, and clock to data 3.30 ns there.

4.9 Clock to data and the slice's current on the extracted core
-----------------------------------------------------------------

With the drawn precharge, mux and amplifier extracted into the column
(commit 109f48e, ``signoff sim`` of the column at every corner, run AQ),
every read was right, but clock to data was 3.53 ns at ss_hot against the
specification's 3.5 ns (3.30 ns on the schematic with estimated wires, run
AM), and the slice drew 5.91 uA 1 ns after the decision there against the
project's 5 uA (4.03 uA in run AM). Read from the waveforms at ss_hot: SO
or SOB crossed VDD/2 2.77 ns after the clock edge against 2.55 ns on the
schematic with estimated wires (run AQ,
commit c59d9dd), and DOUT fell 0.76
ns after that. The extracted amplifier carries 9 fF of wiring on each of
DI and DIB and 8 fF on each of SO and SOB, and the mux's inner nodes and
the drawn cells' bitline wiring lowered the bitline split at the
wordline's fall from 651 to 456 mV at tt in the sensitivity bench. At
decision plus 1 ns the output latch drew 3.1 to 4.3 uA, still switching,
and the amplifier 1.6 to 1.7 uA, with DI falling.

Cause: the output latch's path from SOB to DOUT (RN, then QB through a
0.3/0.4 um PMOS, then DOUT down a stack of 0.15, 0.25 and 0.25 um NMOS)
was sized for the schematic's earlier decision. Fix: the latch's input
stacks 0.35 and 0.4 um (were 0.25 and 0.3), XMND1 0.3 um, XMND2 and XMND3
0.5 um, XMPB 0.6/0.4 um and XMPD 1/0.35 um. Four sizings were tried at
ss_hot on pattern 0 (run AQ):

- the SOB-to-DOUT stack and XMPB alone (XMND1 0.4, XMND2 and XMND3 0.4,
  XMPB 0.5 um) gave clock to data 3.42 ns and 7.8 uA, because XMND1's
  larger gate slowed SN and with it DOUT's rise,
- with XMPD 1 um as well, 3.41 ns and 6.2 uA,
- with the input stacks widened as well, 3.38 ns and 4.73 uA (taken),
- with every one of these 20% wider again, 3.36 ns and 5.34 uA.

Widening the amplifier's restore stacks to 0.6 um instead put clock to
data at 3.46 ns there.

4.10 Integrating nodes restored late on the extracted core
----------------------------------------------------------

On the extracted core DI and DIB stand 96 mV below VDD at ss_hot as the
next read's wordline opens (run AQ, pattern 0), against the project's 10 mV
and 11.4 mV on the schematic (run AM), 20.8 mV at ss_cold (2.3 mV), 8.9 mV
at sf_hot and 1.3 mV or less at tt and ff_hot. Both nodes are low together, within 1 mV of each
other. Cause: the restore stacks (three 0.4/0.13 um PMOS in series) start
only once SAE is low and both outputs are back at ground, and now charge
9 fF more wiring on each node. A trial with 0.6 um restore stacks (run AQ,
with the latch of section 4.9) restored DI and DIB to 12.7 mV at ss_hot, but
lifted the data lines 105 mV above VDD at ff_hot, over the project's
100 mV, and put clock to data 0.08 ns later at ss_hot. The stacks stay at
0.4 um, and the row stands on the pending list with its figure.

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

5.2 Planted fault lost to a race in the kit's PCells
----------------------------------------------------

In run E the planted fault precharge_width of the drawn cells' configuration
ended as an error, not a catch: its build, ``make layout`` in a copy of the
project, stopped with a missing ``via_stack_code_pre.py``. The kit's PCell
library writes preprocessed copies of its modules into the temporary folder
and deletes them once loaded, and the two faults' builds drew at the same
time with one temporary folder between them. Fix: each draw gets its own
temporary folder (``mk/layout.mk``). A run of the faults alone with 8 jobs
then caught both.

5.3 Sensitivity fixtures with the whole sequencer
-------------------------------------------------

With the whole synthesised sequencer in the timer fixture in place of the
typed copy of its last gates, one transient of the timer session took 4.5
s of CPU against 1.2 s, so a corner's 230 runs would have taken 17 minutes
of one core. Cause: the latches, predecoders, clock tree and every other
wordline gate were simulated in each run, for a window that only the cells
from CLK to WL0 and TSTART and the loads on their nets can move. Fix: the
sensitivity bench writes the sequencer's tail from the routed netlist
(``seq_tail``): those cells whole, the other inputs on their nets as gate
devices, and the wire capacitors of those nets. A lumped gate's channel
first sat at its own rail, and the window at tt came out 18.5 ps (4.1%)
longer than with the whole routed sequencer, because the unselected rows'
NOR2 input on TDONE is a PMOS stacked away from VDD whose channel follows
the low wordline. With stacked gates' channels at the other rail, one
nominal run each at tt gave 461.1 ps with the tail and 451.2 ps with the
whole sequencer (2.2%), at 3.9 s against 12.2 s for the pair of runs.

5.4 Timer fixture's window longer than the whole read's
-------------------------------------------------------

The error model's first runs put its mean split 9 to 12.3% above the whole
circuit's over the five corners, against the 15% that the model's row
allows, because the timer fixture's window was the longer one (0.477 ns
against 0.430 ns at tt). The fixture still loaded TSTART with the dummy
cells that the core had dropped, and its PRE_N had the wire without the
sixteen precharge units' gates. Fix: TSTART carries the wire alone, and a
gate-only PMOS of the precharge units' area loads PRE_N. One nominal run of
the fixture at tt then gave 0.4425 ns, against 0.4432 ns from the core's
cell fixture.

5.5 Stale delay from a failed operating point
---------------------------------------------

In run AA (``.ci/run`` on a clean clone of commit 3d2d385) the sensitivity
bench gave a clock-to-data sigma of 1097 ps at ss_cold and a global Cpk of
0.12 there. One perturbed run of the amplifier's delay session (the clocked
output reset's threshold) failed at its operating point late in the
session, ngspice went on, and the bench read that run's delay as 0. The
same run converged in a session of its own. Fix: every run of the bench
reports how far its transient got. An amplifier run that stopped early is
run again in a fresh session, and fails the bench if it stops early again;
a short run of the cell or timer sessions fails the bench at once.

5.6 CI over its 30 minutes again
--------------------------------

Run AC took 2131 s, and the CI run of the submission at commit 0a249bb 1941
s, against the 30 minutes that CI is given. Cause: the sensitivity bench
had grown to about 1180 s of CPU a corner (run AH: ``signoff sim`` at tt on
the sources of commit 0a249bb, beside the sizing sweep), and every one of
its amplifier runs simulated the whole fixture (the timer, the replica
column, seven more amplifiers and their muxes, about 400 devices) to move
one device of one amplifier; the new output latch's 21 devices were moved
in the offset runs as well as in the delay runs. A first try drove SAE and
SAE_N of a fixture without those blocks from PWL copies of every point of
the nominal run: each run then took 1752 time points against 258, because
every corner of a PWL source is a breakpoint, and was only 15% quicker.
Fix (commits 488baf7 and 4f65d28):

- the amplifier's offset and delay sessions simulate the amplifier, its
  mux, latch and DOUT load alone (``benches/sens/amp_driven.inc``), with
  SAE and SAE_N from the session's nominal run of the whole fixture,
  copied within 1 mV by the fewest points (about 50 a source): 0.55 s a run
  against 1.76 s, and at tt every offset sigma within 0.2% and clock-to-data
  sigma 1% higher (run AI against run AH);
- the offset runs move the amplifier's devices only: the latch's carried
  0.07 mV of 9.31 mV at ff_hot and under 0.01 mV at ss_cold (run AC);
- the timer's 222 runs are shared between two sessions side by side, with
  the same figures (run AJ against run AI);
- the amplifier fixture releases precharge and the enable 0.7 ns sooner and
  the offset search reads its call at 3.3 ns instead of 4 ns: over the
  offset row's 30 samples every searched offset at ss_cold came out the
  same, and one of 30 at ff_hot moved by one 0.16 mV halving step, sigma
  9.33 against 9.32 mV (run AK against run AC).

The sensitivity bench then took 699 s of CPU at tt (run AJ), and the offset
bench 549 and 598 s of CPU for the 30 samples at ff_hot and ss_cold (run
AK, both beside the sizing sweep).

In run AM, ``.ci/run`` on a clean clone of commit 4be493a with an empty HOME,
CI took 1478 s (the read path's spec check 1282 s, its faults 125 s), and
in run AN, the same on commit 13754c3, 1683 s, with every bench 10 to 20%
slower on the same machine.

5.7 Sensitivity bench on Magic's netlist
----------------------------------------

The first run of the sensitivity bench with the amplifier's layout key
(``signoff sim`` at tt, run AQ) stopped with 'the amplifier has 4 PMOS on
SAE_N, expected one second-stage tail'. Magic writes one transistor a
finger, so the 17 devices of the amplifier became 32, four of them the
input pair's dummies, and every perturbation would have moved one finger.
Fix: ``make extracted`` merges the fingers of each schematic device back
into one device with their summed junctions (``layout/merge_fingers.py``),
and the read path's configuration names that netlist as the amplifier's
extraction. The merged netlist gave the same searched offset at ff_hot
as Magic's (1.17 mV with no mismatch), and the sensitivity bench ran with
82 offset runs instead of 78, the four added by the dummies.

5.8 Drawn amplifier's offset deck read too early
------------------------------------------------

With the revised amplifier drawn, the drawn amplifier's offset deck read
each call 2 ns after the enable, and every sample at ss_cold, ss_hot and
sf_hot ended its search on an undecided call. Cause: the revised second
stage decides later than the first cut's. Fix: the call is read 2.9 ns
after the enable, as in the read path's offset bench; 3, 7 and 0 samples
of 30 still end on an undecided call there, and the sigma at ff_hot did not
move.

5.9 Error model's margin on the extracted core
----------------------------------------------

In run AP (``.ci/run`` on a clean clone of commit c29d859) the model's
margin against the whole read was 17.0% at ss_cold and 15.6% at ss_hot,
against the specification's 15% (5.3% and 4.0% in run AM). The model's
column block read row 0 with BLB0 falling, and the whole read's measured
read pulls BL0 down. The drawn cells load the two sides unequally: at
ss_cold the whole read's split was 403 mV with BL0 falling and 441 mV with
BLB0 falling (run AQ), and the block's 472 mV. Fix (commit 527291a): the
cell fixture holds the inverse checkerboard, so that the block reads BL0
falling as the whole read does, and the sensitivity bench's cell session,
which shares it, takes the slower side; the model's cell session finds the
falling side from the bitlines, where it had taken the sign of a split
that always comes back positive. The margin error at ss_cold became 7.3%.

In run AR, on that commit, the planted fault that wires column 0's
precharge with BL0 on both ports stopped the model bench at three corners
with 'edge_slope_v_s is -1.42e+09, out of range', and signoff counts a run
that gives no value as no catch. With the block reading BL0, BLB0 is the
side left low, and the split shrinks before the wordline's fall. Fix
(commit 0f130d1): the error model takes a slope of either sign at the
fall, whose square the timing term uses, and stands against the whole read
as it is; a zero slope and a negative mean slope still stop it.
