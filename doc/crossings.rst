===========================
Trasens crossing runs
===========================

1. Runs
=======

The five corners of the specification put the slow process cold and hot
at low supply and the fast process hot at high supply. The runs below
cover the crossings that those corners leave out. Each block's shortest
bench and the whole column ran once at each, outside CI, by
``make crossings`` (configuration ``crossings/crossings.toml``), in the run
named F: 2026-12-25, 18:08 to 18:17 UTC, on the schematic with estimated
wire loads, with the circuits of the commit that added this file. The
column read the checkerboard (pattern 0) once at each crossing. The offset
bench ran without mismatch, so its figure is the systematic offset only.

The table lists the crossings.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Passives
   * - fs_cold
     - fs
     - 1.08 V
     - -40 C
     - typical
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs

2. Figures
==========

The table gives the main figures of run F. Every read was correct, no cell
flipped during the column run or asleep, and clock to data stayed within
the specification's 3.5 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read errors
     - Clock to data
     - WL fall after SAE
     - Droop
     - Cell read current
     - Read bump
     - Leakage asleep
     - VSSA asleep
     - Retention flips
   * - fs_cold
     - 0
     - 2.48 ns
     - -58 ps
     - 302 mV
     - 43.5 uA
     - 181 mV
     - 1.17 nA
     - 224 mV
     - 0
   * - ff_cold
     - 0
     - 1.38 ns
     - -25 ps
     - 419 mV
     - 90.0 uA
     - 215 mV
     - 7.31 nA
     - 252 mV
     - 0
   * - ff_low_hot
     - 0
     - 2.22 ns
     - -34 ps
     - 315 mV
     - 44.5 uA
     - 190 mV
     - 87.7 nA
     - 257 mV
     - 0
   * - ss_bcs
     - 0
     - 3.21 ns
     - -61 ps
     - 281 mV
     - 27.9 uA
     - 163 mV
     - 7.80 nA
     - 243 mV
     - 0
   * - ff_wcs
     - 0
     - 1.40 ns
     - -25 ps
     - 393 mV
     - 90.0 uA
     - 215 mV
     - 7.31 nA
     - 252 mV
     - 0

3. Misses
=========

No block stopped working at a crossing. The leakage at ff_low_hot
(87.7 nA) is above the specification's 40 nA, as it is at ff_hot, where
the specification sets that limit; it is listed with the leakage row in
the pending list. The systematic offset was below 0.05 mV at every
crossing.

4. Column with the routed sequencer
===================================

The sequencer was then latched and routed, and every bench took its routed
netlist. ``make crossings`` ran again in the run named N, 2026-12-25 and 26,
23:58 to 00:06 UTC, on the sources of the commit that added this
section. The cell, leakage and retention figures at fs_cold and
ff_low_hot, read against the table of section 2, are those of run F, and
the offset stayed within 0.04 mV at every crossing. The table gives
the column's figures of run N. Every read was correct, no cell flipped,
and PRE_N was high before any wordline rose.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read errors
     - Clock to data
     - WL fall after SAE
     - PRE_N before the first wordline
   * - fs_cold
     - 0
     - 2.40 ns
     - -58 ps
     - 293 ps
   * - ff_cold
     - 0
     - 1.33 ns
     - -24 ps
     - 151 ps
   * - ff_low_hot
     - 0
     - 2.15 ns
     - -33 ps
     - 239 ps
   * - ss_bcs
     - 0
     - 3.11 ns
     - -61 ps
     - 367 ps
   * - ff_wcs
     - 0
     - 1.35 ns
     - -24 ps
     - 152 ps

5. Column at trtol 20
=====================

For CI time, the column bench then took trtol=20 (ngspice's default is 7),
and the offset search held its time step to 30 ps and stopped below
0.16 mV (README, section 3.3). ``make crossings`` ran again in the run
named W, 2026-12-26, 06:10 to 06:18 UTC, on the sources of commit 620ca87.
Against the table of run N (to 0.01 ns), clock to data came out up to
0.01 ns later and PRE_N's lead 1 to 5 ps shorter. Every read was correct,
no cell flipped during the column run or asleep, and the offset bench
without mismatch gave 0.08 mV or less. The table gives the column's
figures of run W.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read errors
     - Clock to data
     - WL fall after SAE
     - PRE_N before the first wordline
   * - fs_cold
     - 0
     - 2.41 ns
     - -57 ps
     - 291 ps
   * - ff_cold
     - 0
     - 1.34 ns
     - -23 ps
     - 150 ps
   * - ff_low_hot
     - 0
     - 2.16 ns
     - -32 ps
     - 235 ps
   * - ss_bcs
     - 0
     - 3.12 ns
     - -59 ps
     - 362 ps
   * - ff_wcs
     - 0
     - 1.36 ns
     - -24 ps
     - 149 ps

6. Extracted core
=================

With the drawn precharge, column mux and sense amplifier in the column as
extracted netlists, ``make crossings`` ran again in the run named AT,
2026-12-26, 20:43 to 20:56 UTC, on the circuits and benches of commit
0f130d1, beside a run of the planted faults. Every read was correct at every crossing, no cell flipped
during the column run or asleep (the smallest stored split asleep was
823 mV at ff_low_hot), and the offset bench without mismatch gave 0.63 to
1.41 mV, the extracted amplifier's own offset in its fixture. Leakage was
highest at ff_low_hot, 49.5 nA, under the 67.3 nA of ff_hot. At ss_bcs, as
at ss_hot, DI and DIB stood 64 mV below VDD together as the next wordline
opened (design failure log, section 4.10). The table gives the column's
figures of run AT.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read errors
     - Clock to data
     - WL fall after SAE
     - PRE_N before the first wordline
     - Slice current 1 ns after the decision
   * - fs_cold
     - 0
     - 2.54 ns
     - -68 ps
     - 276 ps
     - 0.07 uA
   * - ff_cold
     - 0
     - 1.42 ns
     - -28 ps
     - 144 ps
     - 1.46 uA
   * - ff_low_hot
     - 0
     - 2.29 ns
     - -38 ps
     - 226 ps
     - 2.08 uA
   * - ss_bcs
     - 0
     - 3.29 ns
     - -74 ps
     - 343 ps
     - 3.79 uA
   * - ff_wcs
     - 0
     - 1.44 ns
     - -27 ps
     - 144 ps
     - 1.54 uA
