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

The figures of this datasheet are from the extracted core: the drawn
precharge, column mux and sense amplifier as extracted netlists (section
8), with the array, replica column, timer and output latch as schematics
with estimated wire loads and the sequencer's routed netlist. The error
model's figures are from the model (section 7). Read energy and leakage
miss their limits (section 9).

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
bank as loads. It splits VDD into VDD_SEQ, VDD_TIMER, VDD_SLICE (bitlines,
precharge and mux), VDD_AMP and VDD_LATCH so that the energy bench can read
each supply. VDD_LOAD feeds the leaf cells that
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
predecoded into two one-hot groups, and latches that are open while CLK is
low hold them and the column bit, so the row selects, SEL0_N and SEL1_N
have settled in the precharge half before the edge. The column bit is held
between reads. PRE_N rises with CLK, and the wordline enable follows
through the read gate and three drivers. Every wordline and TSTART leave
the sequencer through identical NAND3 and NOR2 cells.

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
and the replica bitline. SAE and TDONE fall before the next rising edge.
SAE_N's rise clears the amplifier's outputs, ISO falls and reconnects the
data lines, and only then are the amplifier's integrating nodes restored,
so the data lines stay within 0.1 V of the rails. The latch holds DOUT.
DOUT is the latch's own node, and at the slow corners it takes about
1.5 ns after the decision to settle.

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
unknown after reset. RST_N must be released in the low half of the clock
with REN low. Released just before a rising edge with REN high, the REN
latch is still open and the column latch may miss its recovery time, so a
read could start from column 0.

4. Timing
=========

Clock to data is taken from CLK at VDD/2, at the testbench's clock source
ahead of its kit buffer, to DOUT at VDD/2. DOUT drives the D pin of a kit
flip-flop and 20 um of wire. The testbenches apply A and REN through kit
buffers with 100 ps edges at the falling clock edge before each read, and
hold them until the next falling edge. Every transistor figure here was
measured that way.

The sequencer is routed by the kit's OpenROAD flow (``make flow``) at 100
MHz, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a 5% derate, with A, REN and RST_N constrained to arrive 0.3
ns after the falling edge. The row and column latches are open while CLK
is low, so an address that arrives there is carried through the latch
(time borrowing), and the setup slack reads 0 at the latch inputs. The
margin that the borrowing leaves is checked where the selects meet the
enable. The table gives the flow's figures from run AR, which match runs AM, AB and U.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure, routed sequencer
     - Run U
     - Row
   * - CLK to any wordline, worst corner
     - 1.008 ns (0.44 ns at fast)
     - clk_wl_ns, 1.35 ns or less
   * - Row selects settled before the enable rises
     - 4551 ps
     - enable_after_rows_ps, 0 or more
   * - Row selects changing after the enable falls
     - 5.7 ps
     - rows_after_enable_ps, 0 or more
   * - Worst setup slack
     - 0 ns (borrowed at the latches)
     - sequencer_setup_slack
   * - Worst hold slack
     - 4.615 ns
     - sequencer_hold_slack
   * - Routing, antenna and design-rule violations
     - 0
     - sequencer_route

The address can therefore arrive up to about 4.5 ns after the falling edge
before a row select is late at the slow corner, but no transistor bench
has read with an address that late. A and REN must not change before the
falling edge that ends a read. The margin of the row selects behind the
enable's fall (5.7 ps at the fast corner) leaves out the clock buffer's
delay, so it is a lower bound. It matters only when TDONE has not cleared
the enable.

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

   Clock to data at each corner, worst of 32 reads, run AR (extracted core, routed sequencer).

5. Specification rows
=====================

Every row of the specification and every row of the project's own is
judged by ``signoff`` at each of its corners. The corners are tt (1.20 V,
27 C), ss_cold and ss_hot (1.08 V, -40 and 125 C, passives wcs), ff_hot
(1.32 V, 125 C, passives bcs) and sf_hot (1.08 V, 125 C). Pattern 0 is the
checkerboard and pattern 1 its inverse.

The Netlist column names what was simulated. Extracted core marks a bench
that holds the drawn precharge, column mux and sense amplifier as
extracted netlists (Magic, capacitance only, the amplifier's fingers merged
into its devices), with the array, replica column, timer and output latch
as schematics with estimated wires and the sequencer's routed netlist.
Extracted marks a drawn cell judged alone, model the error model, and
configured the sequencer's Icarus bench on its RTL and synthesised netlist
and its flow. Rows with no figure in the run are listed as not run, and
stretch rows gate nothing.

The figures come from run AR, ``.ci/run`` on a clean clone of commit
527291a with an empty HOME and fixed mismatch seeds, 2026-12-26, 20:01 to
20:37 UTC, on a machine that ran nothing else. Every read was right at
every corner. Read energy, leakage, the offset row at ff_hot, SAE_N's fall
at every corner and the integrating nodes' restore at ss_hot and ss_cold
are unmet, and the drawn amplifier's offset alone at ff_hot; each stands on
the pending list (section 9). The run also showed that the planted
precharge fault stopped the error model's bench instead of failing its
row, which commit 0f130d1 mends. Run AS, the same on commit ae5606b (2289
s), gave every figure equal to run AR's and caught every planted fault.

.. include:: datasheet_results.rst

The offset row's 30 fixed-seed samples at each corner are plotted below
with their 3-sigma spread and with the 3-sigma spread that the sens bench
propagates from its sensitivities.

.. figure:: offset_samples.png
   :width: 600

   Amplifier offset at each corner, run AR (extracted core).

6. Yield estimate
=================

The sens bench moves delvto, factuo, w and l of each device that can move
a figure, one device and parameter at a time, on the kit's PSP instance.
It covers the read cell, the timer with its active replica cells and every
kit cell on the TDONE and TSTART paths to the wordline, the sense
amplifier (offset and delay) and the output latch (delay). Each parameter's sigma is read from the
kit's mismatch library for that device's size. Each figure's sigma is the
root-sum-square of its sensitivities times those sigmas (Remarks on
Statistical Design Centering, section IV-A4).

The offset sensitivities are read from SO minus SOB at a fixed time early
in regeneration, divided by the gain of that quantity from the input, so
that the second stage counts as much as it moves the decision. At every
corner one second-stage device's threshold is moved by three sigmas and the
offset search run with and without it, and the bench prints the first
stage's gain at the trip against its own peak (README, section 4.1). The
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
wordline's fall is 0.34 to 0.46 V on the extracted core. The propagated
offset sigma reads 1.4% above (ff_hot) to 7.1% below (ss_cold) the offset
row's samples in run AR, inside the 15% that the specification's method
allows (README, section 4.2).

7. Error model
==============

The error model (``trasens/failrate.py``) predicts the mean bitline split
at the wordline's fall as mu_split = S t_window, with S the split's mean
rate over the window in a column block run and t_window the wordline's
window in the timer's block run, each from half of VDD on the rise to
half of VDD on the fall. Its spread is

    sigma_total^2 = sigma_os^2 + (S_edge sigma_t)^2 + sigma_cell^2 + sigma_n^2

with S_edge the slope just before the fall, and the failure rate per read
is Phi(-mu_split / sigma_total). The sigmas come from shortened
sensitivity runs that move the threshold alone, on the amplifier's own
devices, the timer's and replica cells' devices and the read cell's access
device and pull-down, so sigma_total reads below the sens bench's margin
sigma (31.7 against 34.9 mV at tt in run AR). sigma_n is the amplifier's
input-referred noise from a .noise analysis at an operating point held by
kit resistors, integrated over the time from SAE to the decision. ngspice
has no periodic noise analysis, so sigma_n is an estimate.

The model bench runs the blocks through the sign-off netlist at each
corner, with one whole read for comparison. The table gives its figures
in run AR, on the extracted core. The margin error is the difference between the model's mean
split and the whole read's, which the specification bounds at 15%, and the
failure rate per read is bounded at 3.40e-6 (Phi(-4.5)).

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole read split
     - Model mu_split
     - Margin error
     - sigma_total
     - sigma_n
     - Failures per read
   * - tt
     - 455.5 mV
     - 481.5 mV
     - 5.7%
     - 31.7 mV
     - 0.28 mV
     - 1.9e-52
   * - ss_cold
     - 403.4 mV
     - 433.0 mV
     - 7.3%
     - 44.5 mV
     - 0.23 mV
     - 1.2e-22
   * - ss_hot
     - 367.9 mV
     - 389.5 mV
     - 5.9%
     - 30.1 mV
     - 0.37 mV
     - 1.6e-38
   * - ff_hot
     - 463.8 mV
     - 483.6 mV
     - 4.3%
     - 21.8 mV
     - 0.36 mV
     - 2.0e-109
   * - sf_hot
     - 337.6 mV
     - 352.8 mV
     - 4.5%
     - 24.1 mV
     - 0.40 mV
     - 1.1e-48

``make failrate`` runs the model bench on the tt process at 1.08, 1.20 and
1.32 V and -40, 27 and 125 C, and writes ``doc/failrate.csv`` (one line a
point) and the map below. The CSV and the map are from run V, ``make
failrate`` on commit 620ca87, with the first cut's amplifier, and were not
rerun for the revision. The worst point is 1.08 V and -40 C, with 7.9e-33
failures per read.

.. figure:: failrate.png
   :width: 600

   Predicted failures per read over supply and temperature, tt process, run V.

8. Drawn core
=============

The precharge, column mux and sense amplifier of one column pair are drawn
by ``make layout`` from the kit's PCells, two bitcell pitches wide, and the
mux sits on the amplifier with DL and DLB on the same trunks. They are
judged alone in ``signoff/core.toml`` from their extracted netlists, and
every bench of the read path simulates them extracted (section 5, marked
extracted core). In run AP they pass DRC and LVS, both planted faults are
caught, and their rows are met at every corner except the amplifier's
offset sigma alone at ff_hot, 8.05 mV against 8, the design point's own.
The input pair is a two-dimensional common centroid with a dummy at each
end, the second stage, resets and restore stacks are mirrored pairs, and
no SAE, SAE_N, SO or SOB wire runs beside DI or DIB.

The table gives the size of each drawn cell and the wiring capacitance of
its extracted netlist in run AP.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Height
     - Area
     - Wiring
   * - precharge
     - 2.4 um
     - 7.13 um
     - 17.1 um2
     - 4.7 fF
   * - colmux
     - 4.8 um
     - 9.61 um
     - 46.1 um2
     - 15.1 fF
   * - sense_amp
     - 4.8 um
     - 29.44 um
     - 141.3 um2
     - 45.0 fF

.. figure:: core_layout.png
   :width: 600

   Drawn precharge, column mux and sense amplifier (``make layout_picture``).

9. Open items
=============

.. include:: datasheet_pending.rst
