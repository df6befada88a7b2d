==============================
Trasens read path datasheet
==============================

1. Description
==============

Trasens is the read path of one 32-byte bank of the packet buffer in an
IEEE 802.15.4 radio SoC. The bank holds 16 rows by 16 columns of 6T cells
with a 2:1 column mux, and every read gives one 8-bit word, chosen by a
5-bit address, within one cycle of a 100 MHz clock. It is built in IHP
SG13G2 with sg13_lv devices only, and works from 1.08 to 1.32 V and from
-40 to 125 C.

Each of the eight output bits has two bitline pairs with their precharge
and equaliser, a PMOS column mux, a double-tail latch sense amplifier and
a set-reset output latch. A replica-bitline timer fires the sense amplifiers and ends
the wordline, and a read sequencer in sg13g2_stdcell cells turns the clock
into precharge, wordline and timer start. The sense amplifier is sized for
yield from the start, from the mismatch sensitivity of every device that
can move a figure (section 6).

The figures of this datasheet are from the schematic with estimated wire
loads, except those of the drawn precharge, column mux and sense
amplifier, which are from their extracted layout (section 8). Read energy
and leakage miss their limits, and the error model and the sequencer's
timing flow are not built yet (section 9).

The table gives the operating conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Organisation
     - 16 rows by 16 columns, 2:1 column mux, 8-bit word
   * - Clock
     - 100 MHz
   * - Supply (VDD)
     - 1.08 to 1.32 V, 1.20 V typical
   * - Temperature
     - -40 to 125 C, 27 C typical
   * - Devices
     - sg13_lv MOS and sg13g2_stdcell cells

2. Pins
=======

The bank's pins are those of the sequencer's inputs and the eight output
latches. The table lists them.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - Clock. A read takes the high half of the cycle, and the low half
       precharges.
   * - RST_N
     - input
     - Asynchronous reset, active low. It forces the idle state and selects
       column 0.
   * - REN
     - input
     - Read enable, sampled at the rising edge. Held high through the low
       half before a read, it also wakes the array.
   * - A[4:0]
     - input
     - Address. A[4:1] selects the row and A[0] the column.
   * - DOUT[7:0]
     - output
     - Read data. Each bit is held by its output latch until the next read.
   * - VDD, VSS
     - supply
     - Supply and ground.

The simulated netlist (``top/trasens.sp``) holds one output bit, the
critical column pair at the far end of the wordlines, with the rest of the
bank as loads. It splits VDD into VDD_SEQ, VDD_TIMER and VDD_SLICE so that
the energy bench can read each supply. VDD_LOAD feeds the leaf cells that
stand for the rest of the bank as loads, and is kept out of the energy
sum.

The sequencer drives the core through the internal signals in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Signal
     - From, to
     - Function
   * - PRE_N
     - sequencer, core
     - Precharge of the bitlines, data lines and replica bitline, active
       low. It is high during a read.
   * - WL[15:0]
     - sequencer, array
     - Wordlines, one-hot during a read.
   * - SEL0_N, SEL1_N
     - sequencer, muxes
     - Column select, active low, from A[0].
   * - TSTART
     - sequencer, timer
     - Timer start, leaving the sequencer through the same gates as every
       wordline.
   * - TDONE
     - timer, sequencer
     - End of the read window. It ends every wordline and TSTART at their
       last gate.
   * - SAE, SAE_N
     - timer, amplifiers
     - Sense enable of the eight amplifiers.
   * - ISO
     - output latch, mux
     - SO or SOB. It opens the slice's mux once its amplifier has decided.
   * - WAKE
     - sequencer, array_sleep
     - Holds the array's source VSSA at VSS while high.

3. Operation
============

3.1 Read
--------

A read starts on the rising clock edge with REN high. The row address is
predecoded ahead of the sequencer's registers, which load the row selects
and the column bit on that edge, and the column bit drives SEL0_N and
SEL1_N until the next read. PRE_N rises, and the wordline enable is
launched through a delay cell, so that the old row select has fallen and
the new one has risen before any wordline rises. Every wordline and
TSTART leave the sequencer through identical NAND3 and NOR2 cells.

The selected cell pulls one bitline of each pair down. In the timer, four
replica cells pull the replica bitline down four times faster than a read
cell pulls its bitline, and the timer's detector raises TDONE. TDONE ends
the wordline and TSTART at their last gate, and SAE rises as TSTART falls,
so the bitline split is frozen when the wordline falls. The double-tail
amplifier integrates with the mux still closed and sets the output latch,
which drives DOUT. The latch raises ISO as soon as the amplifier has
decided, which opens the mux, so the input pair stops pulling the
bitlines down.

When CLK falls, PRE_N falls and precharges the bitlines, the data lines
and the replica bitline. SAE and TDONE fall before the next rising edge,
the amplifier's outputs return low, and the latch holds DOUT.

3.2 Sleep and wake-up
---------------------

With REN low nothing moves, PRE_N stays low and DOUT holds. The bank then
sleeps. The cells and replica cells take their sources from VSSA, which a
footer ties to VSS while WAKE is high. Asleep, VSSA rises on the array's
leakage until a diode-connected clamp carries it, a few hundred millivolts
up, which cuts the cells' leakage while they keep their data.

WAKE follows the sequencer's REN latch, which is open while CLK is low.
REN must therefore be high at the falling edge before a read, so that the
footer has the low half of the cycle to bring VSSA back to VSS before the
rising edge.

3.3 Reset
---------

RST_N low forces the idle state (PRE_N low, every wordline low) and
selects column 0 (SEL0_N low, SEL1_N high), so that no sequencer output is
unknown after reset.

4. Timing
=========

Clock to data is taken from CLK at VDD/2, at the testbench's clock source
ahead of its kit buffer, to DOUT at VDD/2. DOUT drives the D pin of a kit
flip-flop and 20 um of wire. The testbenches apply A and REN through kit
buffers with 100 ps edges at the falling clock edge before each read,
which is the set-up under which every figure here was measured. The
minimum set-up and hold times of A and REN come from the sequencer's
timing flow, which is not built yet (section 9).

The table gives the timing requirements and limits.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Parameter
     - Requirement or limit
     - Row or note
   * - Clock period
     - 10 ns
     - 100 MHz, 50% duty cycle
   * - REN high before a read, for wake-up
     - at the falling edge before the read edge
     - as applied in the wake-up bench
   * - Clock to data, every read
     - 3.5 ns or less
     - clock_to_data, wake_tcq
   * - VSSA above VSS at the read edge after wake-up
     - 10 mV or less
     - wake_vssa
   * - Wordline below 10% of VDD against SAE at VDD/2
     - 100 ps or less, either order
     - wordline_sae_skew

The plot gives clock to data at the five corners for both patterns of the
column bench, against its limit. The nominal split of the path (clock to
wordline, wordline to SAE) is in the sens bench's table of section 6.

.. figure:: tcq_corners.png
   :width: 600

   Clock to data at each corner, worst of 32 reads, run E (schematic).

5. Specification rows
=====================

Every row of the specification and every row of the project's own is
judged by ``signoff`` at each of its corners. The corners are tt (1.20 V,
27 C), ss_cold and ss_hot (1.08 V, -40 and 125 C, passives wcs), ff_hot
(1.32 V, 125 C, passives bcs) and sf_hot (1.08 V, 125 C). Pattern 0 is the
checkerboard and pattern 1 its inverse.

The Netlist column names what was simulated: the schematic with estimated
wire loads, the extracted layout of a drawn cell (Magic, capacitance
only), the error model, or, for the sequencer's Icarus bench, the RTL and
its synthesised netlist (marked configured). Rows with no figure in the
run are listed as not run, and stretch rows gate nothing. Note that
clock_to_data and offset_sigma ask for the extracted core in the column,
while their figures are still from the schematic (section 8).

The figures come from two runs. Run E is ``make check`` on the working
tree that became commit a18c25e, with 8 jobs and fixed mismatch seeds. Run
H is ``signoff run -j 2 signoff/core.toml`` after ``make layout``, on
commit 468b063, and ended SIGNOFF PASS. The drawn cells did not change
between the two commits.

.. include:: datasheet_results.rst

The offset row's 30 fixed-seed samples at each corner are plotted below
with their 3-sigma spread and with the 3-sigma spread that the sens bench
propagates from its sensitivities.

.. figure:: offset_samples.png
   :width: 600

   Amplifier offset at each corner, run E (schematic).

6. Yield estimate
=================

The sens bench moves delvto, factuo, w and l of each device that can move
a figure, one device and parameter at a time, on the kit's PSP instance.
It covers the read cell, the timer with its active replica cells and every
kit cell on the TDONE and TSTART paths to the wordline, the sense
amplifier and the output latch. Each parameter's sigma is read from the
kit's mismatch library for that device's size. Each figure's sigma is the
root-sum-square of its sensitivities times those sigmas (Remarks on
Statistical Design Centering, section IV-A4).

The offset sensitivities are read from SO minus SOB at a fixed time early
in regeneration, divided by the gain of that quantity from the input, so
that the second stage counts as much as it moves the decision. The
sensing margin is taken on the wordline's window:

* sensing-margin Cpk is the mean split when the selected wordline falls
  through 10% of VDD, over three times the root-sum-square of the offset
  sigma, the window's sigma times the bitline slope before the fall, and
  the read cell's sigma,
* clock-to-data Cpk is the margin to 3.5 ns over three times the sigma of
  clock to data, from the timer, amplifier and latch,
* global Cpk is the lower of the two, and the failure rate per read is
  Phi(-3 Cpk) (the WATSON yield-aware synthesis paper, section 5.1).

.. include:: datasheet_yield.rst

The read cell's own sigma dominates the margin, because the split at the
wordline's fall is 0.5 to 0.65 V. The propagated offset sigma agrees with
the offset row's samples within 9% at four corners, and reads 28% high at
ff_hot, where the specification's method allows 15%. That disagreement is
an open item (section 9).

7. Error model
==============

``make failrate`` runs the Python error model over supply and
temperature. It predicts the bitline split from the bitline slope and the
timer's window, each taken from its own block run at the same corner, and
gives the read failure rate Phi(-mu_split / sigma_total). The amplifier's
input-referred noise in sigma_total is integrated from a .noise analysis
over the integration window, so it is an estimate. The model writes
``doc/failrate.csv`` and the map ``doc/failrate.png``. The CSV holds one
line per supply and temperature, with the columns in the table.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - vdd_v
     - V
     - supply
   * - temp_c
     - C
     - temperature
   * - mu_split_mv
     - mV
     - predicted mean split at the wordline's fall
   * - sigma_total_mv
     - mV
     - root-sum-square of offset, window, cell and noise sigmas
   * - fail_per_read
     -
     - predicted failure rate per read

.. figure:: failrate.png
   :width: 600

   Predicted failure rate per read over supply and temperature.

The model bench that compares the model's margin with the transistors'
(row model_margin) has not run, and the model's figures will be added
once it does.

8. Drawn core
=============

The precharge, column mux and sense amplifier of one column pair are drawn
by ``make layout`` from the kit's PCells, two bitcell pitches wide, and
judged alone in ``signoff/core.toml`` from their extracted netlists. In
run H they pass DRC and LVS, their rows are met at every corner (section
5), and both planted faults are caught. The input pair is a
two-dimensional common centroid with a dummy at each end, the latch and
reset pairs are mirrored, and DL and DLB run side by side between the same
neighbours.

The table gives the size of each drawn cell in run H.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area
   * - precharge
     - 2.4 um
     - 7.13 um
     - 17.1 um2
   * - colmux
     - 4.8 um
     - 9.61 um
     - 46.1 um2
   * - sense_amp
     - 4.8 um
     - 34.62 um
     - 166.2 um2

.. figure:: core_layout.png
   :width: 600

   Drawn precharge, column mux and sense amplifier (``make layout_picture``).

The drawn cells are not yet placed under the array as a column pair, so
the benches of the read path still simulate their schematics.

9. Open items
=============

.. include:: datasheet_pending.rst
