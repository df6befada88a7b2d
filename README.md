# Trasens

Trasens is the read path of one 32-byte bank of the packet buffer in an
IEEE 802.15.4 radio SoC, in IHP SG13G2 with sg13_lv devices only. A 5-bit
address (A[4:1] row, A[0] column) gives an 8-bit word from a bank of 16 rows
by 16 columns with a 2:1 column mux, at 100 MHz, from 1.08 to 1.32 V and
-40 to 125 C. Its sense amplifier is sized for yield from the start: the
mismatch sensitivity of every device that can move a figure is simulated,
propagated to each figure's sigma, and turned into Cp and Cpk before any
Monte Carlo run.

This is the third cut. The sequencer goes through the kit's stock OpenROAD
flow, and every transistor bench simulates its routed netlist with one
extracted wire capacitor a net. An error model over supply and temperature
takes its parameters from block runs at the same corner and is compared
with the whole read. The precharge, column mux and sense amplifier of one
column pair are drawn and signed off alone, and the other figures of the
read path come from the schematic with estimated wire loads. Read energy
and leakage miss their limits, and the drawn cells in the column benches
and the Pareto sweep are not built yet (section 3).

## 1. Block diagram

```
 CLK RST_N REN A[4:0]
        |
  +-----v------+  WL[15:0]   +-----------------------------------------+
  |    seq     |------------>| 2 x 16 6T cells (columns 14, 15) on VSSA|
  | (sg13g2    |  PRE_N      | precharge + equaliser (x2)              |
  |  stdcell)  |------------>| colmux 2:1 --DL/DLB--> sense_amp        |
  |            |  SEL0_N/    |    ^ ISO               (double tail)    |
  |            |  SEL1_N     |    |                     | SO/SOB       |
  |            |------------>|    +------------------ outlatch --> DOUT
  |            |  WAKE       | array_sleep: VSSA footer and clamp      |
  |            |------------>|                          ^              |
  |            |             +--------------------------|--------------+
  |            |  TSTART   +-------+  RWL  +---------+  | SAE, SAE_N
  |            |---------->| timer |------>| replica |  | (8 amplifiers)
  |            |<----------|       |<------| column  |  |
  +------------+   TDONE   +-------+  RBL  +---------+  |
                               +------------------------+
```

A read starts on the rising clock edge with REN high. The row address is
predecoded into two one-hot groups, which latches hold while CLK is high,
so the row and column selects settle in the precharge half before the
read. The wordline enable then follows CLK through the read gate and three
drivers, and every wordline and TSTART leave through identical NAND3 and
NOR2 cells. Four of the sixteen
replica cells pull the replica bitline (RBL) down four times faster than a
read cell pulls its bitline. The timer's detector raises TDONE, which ends
every wordline and TSTART at their NOR2, and SAE rises as TSTART falls, so
the split is frozen when the wordline falls. The double-tail amplifier
integrates with the mux still closed and sets the output latch, which
drives DOUT until the next read. The latch raises ISO (SO or SOB) as soon
as the amplifier has decided, which opens the mux, so the input pair stops
pulling the bitlines down.
The low half of the cycle precharges the bitlines, the data lines and RBL.

Between reads the bank sleeps. The cells and replica cells take their
sources from VSSA, which a footer ties to VSS while WAKE is high. Asleep,
VSSA rises on the array's leakage until a diode-connected clamp carries it,
at 0.26 to 0.30 V. WAKE follows the sequencer's REN latch, so REN must be
set up at the falling clock edge before a read, and VSSA is back within
10 mV of VSS before the rising edge.

## 2. Blocks

Each leaf block is one hand-written SPICE subcircuit in `cells/`, with the
reason for each size beside its device. The levels above are in `top/`. The
table lists the blocks and their ports in order.

| block | ports | contents |
|---|---|---|
| bitcell | BL BLB WL VDD VSS VSUB | 6T cell: access 0.2/0.13, pull-down 0.3/0.13, pull-up 0.15/0.5 um; NMOS bodies on VSUB |
| replica_cell | RBL RWL VDD VSS VSUB | the bitcell's devices with its storage held at 0 |
| precharge | BL BLB PRE_N VDD | two PMOS pull-ups and one PMOS equaliser |
| colmux | BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N ISO DL DLB VDD | PMOS pass gates, 2:1, and a PMOS isolation pair on ISO |
| sense_amp | DL DLB SAE SAE_N SO SOB VDD VSS | double-tail latch, NMOS input pair 5/0.5 um, first-stage tail 0.5/0.5 um |
| outlatch | SO SOB DOUT ISO VDD VSS | NOR set-reset latch behind fixed-state inverters, DOUT driver, ISO = SO or SOB |
| timer | TSTART PRE_N RWL RBL SAE SAE_N TDONE VDD VSS | replica wordline driver, RBL precharge, detector, TDONE, SAE and SAE_N drivers |
| array_sleep | VSSA WAKE VSS | footer 20/0.13 um and diode clamp 0.5/0.13 um |
| seq | CLK RST_N REN A[4:0] TDONE PRE_N WL[15:0] SEL0_N SEL1_N TSTART WAKE VDD VSS | `rtl/seq.sv`, synthesised to sg13g2_stdcell cells with 10 latches and routed by the kit's OpenROAD flow (`make flow`) |

`top/column.sp` (16 cells on a bitline pair) and `top/replica_column.sp` are
generated by `top/gen_columns.py`. `top/slice.sp` holds one output bit,
`top/core.sp` the slice, the timer, the wire loads and the rest of the bank as
loads, and `top/trasens.sp` the sequencer and the core. Wires are kit
cparasitic capacitors at 0.2 fF/um, estimated from a floorplan with a 2.4 by
3.8 um bitcell (bitline 61 um, wordline 38 um).

## 3. Results

Every figure of the read path below is from the schematic with estimated
wire loads and the sequencer's routed netlist, except the error model's
rows, which are from the model. The drawn cells are judged alone in
`signoff/core.toml` (section 3.2), and no figure of the read path is from
an extracted layout. The figures come from run U: `.ci/run` on a clean
clone of commit 620ca87 with an empty HOME, 2026-12-26, 05:42 to 06:08 UTC,
with 8 jobs and fixed mismatch seeds. It ended SIGNOFF PASS for the drawn
cells and SIGNOFF OPEN for the read path, with every failing row on the
pending list and all four planted faults caught, in 1573 s. Commit 620ca87
and the two before it made the benches cheaper for CI time (section 3.3),
which moved some figures by a few picoseconds or tenths of a percent
against the earlier runs. The failure-rate map is from run V, `make
failrate` on the same sources. The datasheet (`doc/datasheet.rst`) gives
every row at every corner.

### 3.1 Rows of the specification

The table gives each row of the specification and the project's own rows,
with the worst corner first.

| row | limit | figure (run U) | status |
|---|---|---|---|
| read_typical: bits read wrong, both patterns, tt | 0 | 0 | met |
| read_every_corner: bits read wrong, both patterns | 0 at every corner | 0 at all five corners | met |
| clock_to_data: clock to valid data, worst read | 3.5 ns | 3.18 ns at ss_hot (tt 1.99, ss_cold 3.01, ff_hot 1.61, sf_hot 2.62) | met on the schematic; the row asks for the extracted core in the column, which is not assembled yet |
| offset_sigma: offset sigma, 30 fixed-seed samples | 8 mV at every corner | 6.91 mV at ff_hot (tt 4.72, ss_cold 3.82, ss_hot 4.49, sf_hot 4.60) | met on the schematic; the drawn amplifier alone, extracted, gives 7.42 mV at ff_hot (`signoff/core.toml`) |
| margin_cpk: sensing-margin Cpk | 1.5 at every corner | 3.20 at ss_cold (tt 4.58, ss_hot 3.98, ff_hot 6.57, sf_hot 4.55) | met |
| model_margin: model margin against transistors | 15% | 4.8% at ss_cold (tt 4.1, ss_hot 3.6, ff_hot 2.4, sf_hot 2.7) | met (model) |
| read_energy: energy per 8-bit read, tt | 2.5 pJ | 4.50 pJ (sequencer 0.92, timer 0.70, eight slices 2.88) | **unmet** (attempt 2 of 3) |
| leakage: one column with periphery, ff_hot, asleep | 40 nA | 109 nA, VSSA at 262 mV | **unmet** (attempt 2 of 3) |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | met |
| sequencer_setup_slack, sequencer_hold_slack, sequencer_route | 0 ns, 0 ns, 0 | 0 ns (borrowed at the latches), 4.61 ns, 0 | met |
| clk_wl_ns (project): CLK to any wordline, routed | 1.35 ns | 1.008 ns at slow | met |
| enable_after_rows_ps, rows_after_enable_ps (project): row selects against the enable's rise and fall | 0 ps, 0 ps | 4551 ps, 5.7 ps at fast | met |
| precharge_off_before_wordline (project): PRE_N at 90% before any wordline at 10% | 0 ps at every corner | 164 ps at ff_hot (tt 221, ss_cold 378, ss_hot 363, sf_hot 297) | met |
| fail_per_read (project): error model's failures per read | 3.40e-6 at every corner | 1.7e-26 at ss_cold | met (model) |
| wordline_sae_skew (project): wordline below 10% against SAE at VDD/2 | 100 ps at every corner | 64 ps at ss_cold, wordline first (tt 39, ss_hot 60, ff_hot 22, sf_hot 35) | met |
| offset_sees_stage2 (project): second stage's share of the propagated offset | 0.1 mV at every corner | 1.69 mV at ss_cold (tt 3.38, ss_hot 3.31, ff_hot 8.04, sf_hot 3.63) | met |
| retention_flips (project): cells that flip asleep, both patterns | 0 at every corner | 0 | met |
| wake_read_errors, wake_tcq, wake_vssa (project): three reads right after sleep | 0, 3.5 ns, 10 mV | 0; 3.20 ns at ss_hot; 0.04 mV at ff_hot | met |
| stretch: offset sigma | 5 mV | 6.91 mV at ff_hot | missed (gates nothing) |
| stretch: sensing-margin Cpk at the worst corner | 2.0 | 3.20 at ss_cold | met |

The energy bench gives 150 fC (0.180 pJ) for one wake-up. The sequencer's
share of the read energy rose from 0.76 to 0.92 pJ with its routed clock
tree and wire capacitance.

### 3.2 Drawn cells

The precharge, column mux and sense amplifier of one column pair are drawn
by `make layout` and judged alone in `signoff/core.toml`, from their
extracted netlists (Magic, capacitance only). In run U they pass DRC and
LVS, both planted faults are caught, and the run ends SIGNOFF PASS. The
table gives the rows on each extracted block.

| row (project, `signoff/core.toml`) | limit | tt | ss_cold | ss_hot | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| core_offset_sigma: amplifier alone, 30 fixed-seed samples | 8 mV | 4.26 | 3.51 | 4.40 | 7.42 | 4.62 |
| core_mux_pass: share of the split on DL and DLB after 1 ns | 95% | 99.2 | 96.6 | 95.6 | 99.9 | 98.8 |
| core_mux_off: drop of DL with the unselected column at ground | 10 mV | 0.22 | 0.65 | 0.96 | 0.07 | 0.30 |
| core_precharge_restore: bitline back within 10 mV of VDD | 1 ns | 0.28 | 0.40 | 0.45 | 0.20 | 0.31 |

![drawn precharge, column mux and sense amplifier](doc/core_layout.png)

The input pair is a two-dimensional common centroid with a dummy at each
end, the latch and reset pairs are mirrored, and DL and DLB run side by
side between the same neighbours. The cells are 2.4 by 7.1 um
(precharge), 4.8 by 9.6 um (mux) and 4.8 by 34.6 um (amplifier). They are
not yet placed under the array, so the read path's benches still simulate
their schematics.

### 3.3 Run times

CI (`.ci/run`) ran over its 30-minute aim on 8 cores: 2271 s in run L, a
clean clone of commit 9b73d77. Commits 99cb017, 9e5f31b and 620ca87 made
the benches cheaper, each change measured against the one before it:

- the offset search (`benches/offset_search.inc`, shared with the drawn
  amplifier's deck) runs a search limit only when the halving ends against
  it, which gave the same figures on the samples compared (4 at tt, and 4
  of the drawn amplifier at ff_hot); its time step is held to 30 ps, and
  it stops below 0.16 mV, since 6 of 16 samples moved by one 0.08 mV step
  when the time step changed from 10 to 30 ps: 9 transients a sample
  instead of 12, each about 0.7 of the time,
- the column, wake-up and energy benches run at trtol=20 (ngspice's
  default is 7): clock to data 7 to 17 ps later, the wordline-SAE skew and
  PRE_N's lead up to 5 ps shorter, every read right, read energy 0.03%
  lower, in about 0.7 of the time (comments in the decks),
- the sens bench's amplifier runs its offset and delay sessions side by
  side, and its offset runs take steps of 10 ps at most instead of 5 ps,
  which moved every offset sigma by 0.2% or less at tt, ss_cold and ff_hot,
- the model bench runs four chains of sessions side by side, and its
  amplifier block leaves out the gain and read runs that it does not use
  (same figures),
- the wake-up rows stand before the retention row, so their longer runs
  start first.

Not taken: a call read at 3 ns in the offset search (undecided at
ss_cold), reltol=1e-3 in the column (clock to data 37 to 87 ps later),
trtol=20 in the sens bench's timer and cell sessions (window sigma 1.7%
higher), 50 ps steps or trtol=20 in the whole reads of the sens and model
benches (slope before the wordline's fall 5.6% off at ss_cold, model split
0.8% lower), and 20 ps steps in the delay runs (a tenth of their time).

The table gives the run times.

| run time | figure |
|---|---|
| `.ci/run`, run L, clean clone of 9b73d77, empty HOME | 2271 s |
| `.ci/run`, run S, clean clone of 99cb017, empty HOME | 1758 s (spec check of the read path 1492 s, its faults 193 s) |
| `.ci/run`, run T, clean clone of 9e5f31b, empty HOME | 1807 s (spec check 1558 s, faults 177 s) |
| `.ci/run`, run U, clean clone of 620ca87, empty HOME | 1573 s (build, flow, pytest and the drawn cells about 70 s, spec check of the read path 1387 s, its faults 115 s) |
| one corner of the sens bench at tt, `signoff sim` with the sens bench of 620ca87, beside two model runs | 765 s in its six sessions, 271 s from the start of the whole read to the end of the amplifier's sessions |
| one corner of the model bench at tt, `signoff sim` on 620ca87, beside another model run | about 50 s (its whole read, the longest chain), 139 s in its seven sessions |

The spec check is bound by the cores. In run U the column's 10 runs took
2518 s together, the offset's 150 runs 2468 s and the wake-up's five
989 s, each run on one core, the model's five 754 s with up to four
sessions each, and the sens bench's five corners, each with up to four
ngspice sessions at once, started 609 s after the column and ended the
check at 1386 s.

## 4. Yield by sensitivities

`python3 -m trasens.sens` (the sens bench, `make sens CORNER=...`) moves
delvto, factuo, w and l of each device that can move a figure, one device and
parameter at a time on the kit's PSP instance, in one ngspice session a
block: the read cell, the timer with the active replica cells and every
kit cell on the TDONE and TSTART paths to the wordline, the sense amplifier
and the output latch. The kit cells are found by tracing back from WL and
TSTART in the bench's netlist. Each sigma is read from the kit's mismatch
library, and each move is read back from the device before it counts.
`trasens/estimator.py` propagates the variances over these sensitivities
and gives Cp and Cpk for each figure, the global Cpk as their minimum, and
a failure rate from it.

The amplifier's sensitivities are read from SO minus SOB at a fixed time
early in regeneration, divided by the gain of that quantity from the input,
so that a shift in the second stage counts as much as it moves the decision
(`sigma_os_stage2_mv`). The wordline ends the bitline split, so the sensing
margin is taken on the wordline's window: the mean split when the selected
wordline falls through 10% of VDD, over three times the root-sum-square of
offset sigma, the window's spread times the bitline slope just before the
fall, and the read cell's own spread. The bench also prints `stage1_gain`,
the first stage's gain (DIB minus DI over DL minus DLB) when SO or SOB
leaves its reset.

The table compares, at each corner of run U, the propagated offset sigma
with the Monte Carlo sigma of the offset row (30 fixed-seed samples), both
from the schematic, and gives the terms of the sensing margin.

| corner | propagated sigma_os | first stage | second stage | offset row, 30 samples | difference | stage1_gain | split at WL fall | slope | window | window sigma | margin Cpk |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.77 mV | 3.36 | 3.38 | 4.72 mV | +1.0% | 4.35 | 651 mV | 1971 mV/ns | 0.46 ns | 7.0 ps | 4.58 |
| ss_cold | 3.60 mV | 3.18 | 1.69 | 3.82 mV | -5.9% | 5.36 | 579 mV | 1069 mV/ns | 0.77 ns | 14.4 ps | 3.20 |
| ss_hot | 4.71 mV | 3.34 | 3.31 | 4.49 mV | +4.9% | 3.13 | 523 mV | 890 mV/ns | 0.76 ns | 12.4 ps | 3.98 |
| ff_hot | 8.81 mV | 3.60 | 8.04 | 6.91 mV | **+28%** | 2.51 | 663 mV | 2520 mV/ns | 0.34 ns | 4.7 ps | 6.57 |
| sf_hot | 4.98 mV | 3.41 | 3.63 | 4.60 mV | +8.2% | 2.72 | 484 mV | 1008 mV/ns | 0.61 ns | 10.5 ps | 4.55 |

The propagated and sampled sigmas agree within 9% at four corners, inside
the 13% that 30 samples give at one standard error. At ff_hot the
propagated sigma reads 28% high, which is a design failure that stands
open (design failure log, section 3.6, and the pending list). The read
cell's own spread (30 to 58 mV) dominates the margin, because the split at
the wordline's fall is 0.48 to 0.66 V.

The cell and timer sessions simulate the sequencer's tail, written by the
bench from the routed netlist (`seq_tail`): its cells from CLK to WL0,
TSTART and PRE_N whole, every other cell input on those nets as gate
devices, and those nets' wire capacitors. At tt one nominal run of the
timer fixture gave a window 2.2% longer with the tail than with the whole
routed sequencer, at a third of the run time (design failure log, section
5.3).

## 5. Error model

`python3 -m trasens.model` (the model bench) predicts the mean split at
the wordline's fall as the column block's mean slope times the timer
block's window, adds the offset, window, cell and noise sigmas in
quadrature, and gives the failures per read Phi(-mu_split / sigma_total).
Its sigmas move the threshold alone on the devices that carry each figure,
so sigma_total reads 9% below the sens bench's margin sigma at tt. The
noise sigma (0.25 to 0.44 mV) is integrated from a .noise analysis of the
amplifier over the time from SAE to the decision, and is an estimate,
since ngspice has no periodic noise analysis. The table gives the model
against the whole read in run U.

| corner | whole read split | model mu_split | margin error | sigma_total | failures per read |
|---|---|---|---|---|---|
| tt | 650.8 mV | 677.8 mV | 4.1% | 43.1 mV | 3.8e-56 |
| ss_cold | 578.6 mV | 606.3 mV | 4.8% | 57.3 mV | 1.7e-26 |
| ss_hot | 523.3 mV | 542.0 mV | 3.6% | 40.8 mV | 1.4e-40 |
| ff_hot | 662.9 mV | 678.9 mV | 2.4% | 28.2 mV | 1.9e-128 |
| sf_hot | 483.6 mV | 496.4 mV | 2.7% | 32.5 mV | 5.2e-53 |

`make failrate` runs the model bench on the tt process over 1.08 to 1.32 V
and -40 to 125 C and writes `doc/failrate.csv` and `doc/failrate.png`,
both generated by `trasens/failmap.py`. In run V (`make failrate` on the
sources of commit 620ca87, 06:10 to 06:14 UTC) the worst point is 1.08 V
and -40 C, at 7.9e-33 failures per read.

![failures per read over supply and temperature](doc/failrate.png)

## 6. Sequencer flow

`make flow` takes `rtl/seq.sv` through the kit's stock OpenROAD flow
(`flow/config.mk`, `flow/seq.sdc`) at 100 MHz with the slow and fast
Liberty corners and a 5% derate, with the wordline, precharge, select,
TSTART and WAKE loads that `flow/loads.py` derives from the cells. It
writes `build/seq_routed.spice`, the routed netlist with one extracted wire
capacitor a net, which every transistor bench simulates. The seq_flow
bench (`make seq_flow`) times each corner alone with `flow/report.tcl` and
prints the slacks, the violations, CLK to the wordlines and the row
selects against the enable. The row and column latches borrow time while
CLK is low, so the setup slack reads 0 at their inputs, and the borrowed
time is checked where the selects meet the enable.

## 7. Running

The Makefile runs the project from a clone.

| target | what it does |
|---|---|
| `make synth` | Yosys (read_slang) synthesises `rtl/seq.sv` to sg13g2_stdcell and writes `build/seq.spice` |
| `make seq_bench` | the sequencer's self-checking Icarus bench on the RTL and the netlist |
| `make flow` | the kit's stock OpenROAD flow on the sequencer, into `build/flow/`, and `build/seq_routed.spice` with its wire capacitance |
| `make seq_flow` | the routed sequencer's slacks, violations and enable margins at the slow and fast corners |
| `make failrate` | the error model over supply and temperature, writing `doc/failrate.csv` and `doc/failrate.png` |
| `make datasheet RUN=U` | regenerates the datasheet's tables and plots (`doc/datasheet_*.rst`, `doc/tcq_corners.png`, `doc/offset_samples.png`) from a sign-off run in `build/signoff/` (or in `SIGNOFF=DIR`, as for run U in its clean clone), with `trasens/datasheet.py` |
| `make column` | the whole read path reading the checkerboard and its inverse at all five corners, one run a corner and pattern spread over `JOBS` cores (all by default), with each corner's read errors and worst clock to data (the sequencer is synthesised and routed first where needed) |
| `make sens CORNER=ss_hot` | one corner's sensitivities, sigmas and Cpk |
| `make offset_mc CORNER=ff_hot` | the offset bench's sigma from 200 fixed-seed samples at one corner, drawn with seed 1 so that no sample is one of the offset row's, outside CI and `make check` |
| `make cell CORNER=ff_hot` | the bitcell's read current, read bump and idle leakage at one corner |
| `make layout` | KLayout draws the precharge, column mux and sense amplifier from the kit's PCells into `build/layout/` |
| `make layout_rules` | the project's own measure of LU.b, M1.e and M2.e on the drawn cells |
| `make layout_picture` | writes `doc/core_layout.png`, a generated picture of the drawn cells, committed with its generator `layout/picture.py` |
| `make crossings` | each block's shortest bench and the column at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make test` | the pytest tests of the estimator and the measurements, after synthesising the sequencer netlist that the path tests read |
| `make check` | installs the Python requirements on first use, draws the layout, runs pytest, then `signoff/core.toml` on six jobs while the flow routes the sequencer, then `signoff/trasens.toml` on every core, and prints `signoff/pending` |

CI runs `.ci/run`, which installs what the project uses and calls
`make check`.

## 8. Sign-off

The project needs the `signoff` command, which is installed on the design
machines and in CI and is not part of this repository. It judges every row of
the specification in `signoff/trasens.limits.toml`, which is a locked,
unchanged copy included by `signoff/trasens.toml`, together with the
project's own rows (wordline against SAE, precharge against the wordlines,
retention and wake-up, the second stage's share of the offset, the routed
sequencer's enable margins and the error model's failure rate). It plants
two faults there: a precharge wired with one bitline on both ports, caught
by the model's margin row, and a row predecode that takes the column bit,
caught by the sequencer's bench. The drawn cells are judged in
`signoff/core.toml`, of kind analog: DRC, LVS and a row on each extracted
block alone, with two planted faults (a precharge width copied from the
bitcell, caught by the precharge row, and a missing via at the tap rails,
caught by LVS). Only a run whose last line is SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failing item listed in `signoff/pending`, with its measured figure and reason.

## 9. Tools

ngspice 45 with the kit's PSP models, Yosys with read_slang, Icarus Verilog,
OpenROAD with its flow scripts under `FLOW_HOME`, KLayout with the kit's
PCells, Magic and Netgen (through `signoff`'s DRC and LVS), Python 3.11
with numpy, matplotlib and pytest, and the IHP SG13G2 kit under
`PDK_ROOT`.
