# Trasens

Trasens is the read path of one 32-byte bank of the packet buffer in an
IEEE 802.15.4 radio SoC, in IHP SG13G2 with sg13_lv devices only. A 5-bit
address (A[4:1] row, A[0] column) gives an 8-bit word from a bank of 16 rows
by 16 columns with a 2:1 column mux, at 100 MHz, from 1.08 to 1.32 V and
-40 to 125 C. Its sense amplifier is sized for yield from the start: the
mismatch sensitivity of every device that can move a figure is simulated,
propagated to each figure's sigma, and turned into Cp and Cpk before any
Monte Carlo run.

This is the fourth cut. The sequencer goes through the kit's stock OpenROAD
flow, and every transistor bench simulates its routed netlist with one
extracted wire capacitor a net. The amplifier keeps its ratioed double-tail
form, which decides near the first stage's peak gain, and now resets its
outputs on SAE_N and restores its integrating nodes only after both outputs
are low, so the isolated data lines stay within the rails. The output latch
leaks a fifth of what it did. A sweep of the amplifier's sizing (`make
pareto`, section 4.3) gives the front of read energy against offset sigma
that the design point sits on, with its neighbours rerun at every corner,
and the offset sigma is judged on 200 fixed-seed samples as well as the
row's 30.
An error model over supply and temperature takes its parameters from block
runs at the same corner. The precharge, column mux and amplifier are drawn
and signed off alone, and every bench of the read path simulates them
extracted, with the array, timer, output latch and routed sequencer as
netlists: clock to data is 3.34 ns at ss_hot. Read energy and leakage miss
their limits after three attempts each, the offset row misses at ff_hot on
its 30 samples, SAE_N's fall and the integrating nodes' restore at the
slow corners miss the plan's bounds, and CI took over its 30 minutes on
this machine (section 3).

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
There SAE_N's rise clears SO and SOB, ISO falls and reconnects the data
lines to their bitlines, and only then are the amplifier's integrating
nodes (DI, DIB) restored, so that their swing does not lift a floating
data line above VDD.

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
| sense_amp | DL DLB SAE SAE_N SO SOB VDD VSS | double-tail latch: NMOS input pair 5/0.5 um over two 0.5/0.13 um tail devices in series; ratioed second stage (latch PMOS 6/0.3 um against output reset devices 3.3/0.5 um on DI and DIB); SO and SOB cleared on SAE_N, DI restored once both are low |
| outlatch | SO SOB DOUT ISO VDD VSS | NAND set-reset latch behind fixed-state inverters, DOUT its set-side node, ISO = SO or SOB; every off NMOS stacked and every lone off PMOS long enough for under 1 nA at ff_hot |
| timer | TSTART PRE_N RWL RBL SAE SAE_N TDONE VDD VSS | replica wordline driver, RBL precharge, detector, TDONE, SAE and SAE_N drivers (SAE_N pull-up 4 um) |
| array_sleep | VSSA WAKE VSS | footer 20/0.13 um and diode clamp 0.5/0.13 um |
| seq | CLK RST_N REN A[4:0] TDONE PRE_N WL[15:0] SEL0_N SEL1_N TSTART WAKE VDD VSS | `rtl/seq.sv`, synthesised to sg13g2_stdcell cells with 10 latches and routed by the kit's OpenROAD flow (`make flow`) |

`top/column.sp` (16 cells on a bitline pair) and `top/replica_column.sp` are
generated by `top/gen_columns.py`. `top/slice.sp` holds one output bit, with the bitlines, the amplifier and the
output latch on supplies of their own (VDD_SLICE, VDD_AMP, VDD_LATCH),
`top/core.sp` the slice, the timer and the bank's loads (`top/bank_loads.sp`:
wires and the other columns on the core's lines), and `top/trasens.sp` the
sequencer and the core. The precharge, column mux and sense amplifier are
drawn (section 3.2), and every bench of the read path simulates their
extracted netlists, which hold their own wiring: PRE_N, the select lines,
SAE and SAE_N across the cells' width, and DL and DLB from the mux into the
amplifier drawn under it. The other wires are kit cparasitic capacitors at
0.2 fF/um, estimated from a floorplan with a 2.4 by 3.8 um bitcell:
bitlines (61 um) and wordlines (38 um) over the array, VSSA, TSTART,
TDONE, WAKE, ISO (10 um back from the output latch) and DOUT. The array,
replica column, timer, output latch and sequencer are not drawn.

## 3. Results

Every figure of the read path below is from the extracted core: the drawn
precharge, column mux and sense amplifier simulated from their extracted
netlists, with the array, replica column, timer and output latch as
schematics with estimated wires and the sequencer's routed netlist. The
error model's rows are from the model, against that core. The figures come
from run AR: `.ci/run` on a clean clone of commit 527291a with an empty
HOME, 2026-12-26, 20:01 to 20:37 UTC, with fixed mismatch seeds, on a
machine that ran nothing else. The read path's spec check ended OPEN, with
every failing row on the pending list, and the drawn cells' configuration
SIGNOFF OPEN with one pending row; the run as a whole failed, because the
planted precharge fault stopped the error model's bench at three corners
instead of failing its row, which commit 0f130d1 mends (design failure log,
section 5.9). Run AS, `.ci/run` on a clean clone of commit ae5606b (that
mend and the documents of run AR) with an empty HOME, 20:58 to 21:36 UTC,
gave every figure equal to run AR's, caught both planted faults of each
configuration and ended SIGNOFF OPEN for both, with every failing item on
the pending list, in 2289 s. Against run AM (the schematic with estimated wires, commit
4be493a), clock to data at ss_hot rose from 3.30 to 3.34 ns with the
output latch resized for the extracted amplifier, the bitline split at the
wordline's fall fell by about 30% at every corner because of the drawn
cells' bitline and mux wiring, and read energy rose from 3.44 to 4.04 pJ.
The datasheet (`doc/datasheet.rst`) gives every row at every corner, each
marked extracted core, schematic or model.

### 3.1 Rows of the specification

The table gives each row of the specification and the project's own rows,
with the worst corner first.

| row | limit | figure (run AR) | from | status |
|---|---|---|---|---|
| read_typical: bits read wrong, both patterns, tt | 0 | 0 | extracted core | met |
| read_every_corner: bits read wrong, both patterns | 0 at every corner | 0 at all five corners | extracted core | met |
| clock_to_data: clock to valid data, worst read | 3.5 ns | 3.34 ns at ss_hot (tt 2.09, ss_cold 3.17, ff_hot 1.68, sf_hot 2.79) | extracted core | met; the plan's budget was 3.3 ns |
| offset_sigma: offset sigma, 30 fixed-seed samples | 8 mV at every corner | 9.32 mV at ff_hot (tt 5.12, ss_cold 3.97, ss_hot 5.27, sf_hot 5.61) | extracted core | **unmet** at ff_hot (sections 4.2 to 4.4) |
| margin_cpk: sensing-margin Cpk | 1.5 at every corner | 2.87 at ss_cold (tt 4.34, ss_hot 3.79, ff_hot 5.90, sf_hot 4.28) | extracted core | met |
| model_margin: model margin against transistors | 15% | 7.3% at ss_cold (tt 5.7, ss_hot 5.9, ff_hot 4.3, sf_hot 4.5) | model against the extracted core | met |
| read_energy: energy per 8-bit read, tt | 2.5 pJ | 4.04 pJ (sequencer 0.94, timer 0.75, bitlines 0.33, amplifiers 1.80, output latches 0.21) | extracted core | **unmet** (attempt 3 of 3) |
| leakage: one column with periphery, ff_hot, asleep | 40 nA | 67.3 nA (cells 19.7, amplifier 41.3, output latch 6.3), VSSA at 262 mV | extracted core | **unmet** (attempt 3 of 3) |
| sequencer_bench, sequencer_reset | 0, 0 | 0, 0 | RTL and netlist | met |
| sequencer_setup_slack, sequencer_hold_slack, sequencer_route | 0 ns, 0 ns, 0 | 0 ns (borrowed at the latches), 4.62 ns, 0 | routed netlist | met |
| clk_wl_ns (project): CLK to any wordline, routed | 1.35 ns | 1.008 ns at slow | routed netlist | met |
| enable_after_rows_ps, rows_after_enable_ps (project): row selects against the enable's rise and fall | 0 ps, 0 ps | 4551 ps, 5.7 ps at fast | routed netlist | met |
| precharge_off_before_wordline (project): PRE_N at 90% before any wordline at 10% | 0 ps at every corner | 157 ps at ff_hot (tt 211, ss_cold 364, ss_hot 346, sf_hot 287) | extracted core | met |
| data_lines_above_vdd (project): highest level of DL or DLB above VDD | 100 mV at every corner | 84 mV at ff_hot (tt 70, ss_cold 59, ss_hot 54, sf_hot 59) | extracted core | met |
| data_lines_below_vss (project): lowest level of DL or DLB below VSS | 100 mV at every corner | -277 mV at ff_hot (never below 0 V) | extracted core | met |
| slice_current_after_decision (project): slice's supply current 1 ns after SO or SOB crosses VDD/2 | 5 uA at every corner | 4.57 uA at ss_hot (tt 1.60, ss_cold 0.79, ff_hot 2.90, sf_hot 2.57) | extracted core | met |
| sae_n_fall (project): SAE_N from 90% to 10% of VDD, slowest read | 250 ps at every corner | 600 ps at ss_hot (tt 389, ss_cold 518, ff_hot 373, sf_hot 575) | extracted core | **unmet** at every corner: the timer's SAE_N driver was not resized |
| integrators_restored (project): lower of DI and DIB below VDD as the read's wordline opens | 10 mV at every corner | 67.9 mV at ss_hot (tt 0.6, ss_cold 14.6, ff_hot 0.1, sf_hot 5.9) | extracted core | **unmet** at ss_hot and ss_cold: both nodes together, within 1 mV of each other (design failure log, section 4.10) |
| fail_per_read (project): error model's failures per read | 3.40e-6 at every corner | 1.2e-22 at ss_cold | model | met |
| wordline_sae_skew (project): wordline below 10% against SAE at VDD/2 | 100 ps at every corner | 78 ps at ss_cold, wordline first (tt 47, ss_hot 71, ff_hot 27, sf_hot 45) | extracted core | met |
| offset_sees_stage2 (project): second stage's share of the propagated offset | 0.1 mV at every corner | 1.58 mV at ss_cold (tt 3.47, ss_hot 3.67, ff_hot 8.72, sf_hot 4.09) | extracted core | met |
| retention_flips (project): cells that flip asleep, both patterns | 0 at every corner | 0 | extracted core (the precharge units on the sleeping bitlines) | met |
| wake_read_errors, wake_tcq, wake_vssa (project): three reads right after sleep | 0, 3.5 ns, 10 mV | 0; 3.48 ns at ss_hot; 0.04 mV at ff_hot | extracted core | met |
| stretch: offset sigma | 5 mV | 9.32 mV at ff_hot | extracted core | missed (gates nothing) |
| stretch: sensing-margin Cpk at the worst corner | 2.0 | 2.87 at ss_cold | extracted core | met |

The energy bench gives 154 fC (0.185 pJ) for one wake-up. Of the 0.60 pJ
that the read gained over run AM, the amplifiers took 0.55 pJ: the
extracted amplifier's 45 fF of wiring, with 9 fF on each of DI and DIB,
which fall to VSS after every decision, and 8 fF on each of SO and SOB. In
the column's waveforms of run AP (the same circuit as run AR), read at tt,
ss_hot and ff_hot, the data lines follow the selected bitlines until ISO
rises after the decision, then float, and are restored with the bitlines
once ISO falls in the low half. At ss_hot DI and DIB start each read 68 mV
low together and the slice draws 1.6 to 1.7 uA in the amplifier and up to 3.4 uA in the latch 1 ns after the decision (run AQ, the same
circuit at ss_hot).

No run of any bench in run AR converged to its operating point through
ngspice's transient fallback (signoff notes it where one does). The offset
bench starts from a defined state: precharge and the enable low, so SAE is
low, SAE_N high, SO and SOB held at ground by the clocked resets and DI and
DIB restored to VDD, and the output latch's stored state set by .ic. In
150 runs of that bench's first time point on the schematic, one per sample
and corner (run AO), 136 operating points converged after ngspice's
dynamic gmin stepping and 14 directly.

### 3.2 Drawn cells

The precharge, column mux and sense amplifier of one column pair are drawn
by `make layout` from their netlists in `cells/`, two bitcell pitches wide,
and judged alone in `signoff/core.toml` from Magic's extracted netlists
(capacitance only). In run AP they pass DRC and LVS, both planted faults
are caught, and the run ends SIGNOFF OPEN, with one row on the pending list:
the amplifier's offset sigma alone at ff_hot, which is the design point's
own (section 4.4). The table gives the rows on each extracted block.

| row (project, `signoff/core.toml`, run AP) | limit | tt | ss_cold | ss_hot | ff_hot | sf_hot |
|---|---|---|---|---|---|---|
| core_offset_sigma: amplifier alone, 30 fixed-seed samples | 8 mV | 4.64 | 3.57 | 4.77 | **8.05** | 4.99 |
| core_mux_pass: share of the split on DL and DLB after 1 ns | 95% | 99.2 | 96.6 | 95.6 | 99.9 | 98.8 |
| core_mux_off: drop of DL with the unselected column at ground | 10 mV | 0.22 | 0.65 | 0.96 | 0.07 | 0.30 |
| core_precharge_restore: bitline back within 10 mV of VDD | 1 ns | 0.28 | 0.40 | 0.45 | 0.20 | 0.31 |

![drawn precharge, column mux and sense amplifier](doc/core_layout.png)

The amplifier's input pair is a two-dimensional common centroid with a
dummy at each end, and its second stage, clocked resets and restore stacks
are mirrored pairs. SAE is one track across the cell and SAE_N one track
with two short trunks to the second stage's tail. No SAE, SAE_N, SO or SOB
wire runs beside DI or DIB (`layout/core.py` stops if one would), and VSS
and VDD trunks shield the integrating nodes from the outputs' and SAE_N's
trunks. A substrate tie rail serves the NMOS rows, the farthest N+ diffusion
15.6 um from it (LU.b allows 20 um), and the farthest P+ diffusion is
10.0 um from a well tie (`make layout_rules`). The mux sits on the
amplifier with DL and DLB on the same Metal3 trunks (x = 2.19 and 2.61 um),
which `make layout_rules` checks; the kit's DRC decks found nothing on the
stacked pair in one run outside CI. The precharge units do not stack on the mux (their bitline trunks
meet the array's far end in the plan). The table gives each cell's size and the wiring
capacitance of its extracted netlist.

| cell | size | area | wiring |
|---|---|---|---|
| precharge | 2.4 by 7.13 um | 17.1 um2 | 4.7 fF |
| colmux | 4.8 by 9.61 um | 46.1 um2 | 15.1 fF |
| sense_amp | 4.8 by 29.44 um | 141.3 um2 | 45.0 fF |

The first cut's drawn amplifier (4.8 by 34.6 um) carried 12.3 fF on SAE,
3.25 fF from SAE onto each of DI and DIB and 2 fF from SO onto DI. The
amplifier drawn now carries 2.2 fF on SAE, 0.016 fF from SAE onto DI,
0.084 fF from SO onto DI, 9.1 fF on each of DI and DIB and 8.0 fF on each
of SO and SOB. Magic writes one transistor a finger, so `make extracted`
merges each device's fingers back into one device with their summed
junctions, and the read path simulates that netlist (design failure log,
section 5.7); at ff_hot with no mismatch it gave the same searched offset,
1.17 mV, as Magic's own.

### 3.3 Run times

On the extracted core CI (`.ci/run`) took 2151 s on 8 cores in run AR (the
read path's spec check 1823 s, its faults 161 s) and 2289 s in run AS
(spec check 1970 s, faults 169 s), over its 30 minutes. On
the schematic it took 1478 to 1683 s (runs AM and AN). This machine was
slower in this session than in those runs: the sens bench of commit
c59d9dd, unchanged since run AJ, took 1008 s of CPU at tt beside two model
runs (run AO), against 699 s in run AJ. Each bench's cost of the
extraction was measured at one corner, side by side on the same machine
(runs AO and AQ):

- the column at tt took 736 and 763 s for its two patterns, against 677
  and 717 s on the schematics (`--schematic`), 7% more,
- one offset search at ff_hot took 27.4 s with the merged amplifier and
  27.5 s on the schematic (`signoff sim`, one run each); Magic's netlist,
  one transistor a finger, took 34 s in a run of the same deck,
- the sens bench at tt ran 82 and 165 amplifier runs instead of 78 and
  161 (the input pair's dummies), in sessions within 10% of the
  schematic's,
- the timer session with the core's own loads (`top/bank_loads.sp`) took
  296 s against 215 s before, when all sixteen wordline loads and the
  select lines' muxes were in it, and within 4% of the schematic's time
  relative to the whole read's session once it took only the timer's lines.

Not tried yet, each to be measured against the figures it must keep: an
offset search whose runs stop once the call is beyond doubt instead of at
3.3 ns, and the sens and model benches started ahead of the column so
that their sessions fill the cores from the start (signoff starts the runs
in the order of the rows).

The offset search now stops at 0.31 mV, eight transients a sample instead
of nine: the offset bench's 150 runs took 3299 s together in run AR
against 4603 s in run AP, most of that difference from the machine's speed
between the two runs (the column's ten runs 3990 against 4333 s).

It ran over them before: 2271 s in run L, a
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

Run AC took 2131 s and the CI run of commit 0a249bb 1941 s, because the
sens bench had grown to about 1180 s of CPU a corner (run AH). Commits
488baf7 and 4f65d28 made it and the offset bench cheaper (design failure
log, section 5.6), each change measured against the one before it:

- the amplifier's offset and delay sessions simulate the amplifier with its
  mux, latch and DOUT load, with SAE and SAE_N copied from the session's
  nominal run of the whole fixture, at a third of the time a run (offset
  sigmas at tt within 0.2%, run AI against run AH),
- the offset runs leave out the output latch's devices, which carried
  0.07 mV of the 9.31 mV offset sigma at ff_hot in run AC,
- the timer's runs are shared between two sessions side by side (same
  figures, run AJ),
- the amplifier fixture starts 0.7 ns sooner and the offset search reads
  its call at 3.3 ns (every one of the 30 samples at ss_cold the same, one
  at ff_hot one 0.16 mV halving step apart, run AK).

The sens bench then took 699 s of CPU at tt (run AJ), against 1182 s.

The table gives the run times.

| run time | figure |
|---|---|
| `.ci/run`, run L, clean clone of 9b73d77, empty HOME | 2271 s |
| `.ci/run`, run S, clean clone of 99cb017, empty HOME | 1758 s (spec check of the read path 1492 s, its faults 193 s) |
| `.ci/run`, run T, clean clone of 9e5f31b, empty HOME | 1807 s (spec check 1558 s, faults 177 s) |
| `.ci/run`, run U, clean clone of 620ca87, empty HOME | 1573 s (build, flow, pytest and the drawn cells about 70 s, spec check of the read path 1387 s, its faults 115 s) |
| `.ci/run`, run AB, clean clone of 844697c, empty HOME, on a machine shared with other runs | spec check of the read path 2610 s; not a CI time, because other runs held most of the cores |
| `.ci/run`, run AC, clean clone of fedcb10, empty HOME, beside the two 200-sample offset runs at the lowest priority | 2131 s (spec check of the read path 1901 s, its faults 147 s), over the 30-minute aim; the sens bench's timer session took 851 s at tt against 286 s alone |
| `.ci/run`, run AM, clean clone of 4be493a, empty HOME, on a machine that ran nothing else | 1478 s (spec check of the read path 1282 s, its faults 125 s) |
| `.ci/run`, run AN, clean clone of 13754c3 (the documents and pending reasons of run AM, and one reader of finished runs in the sizing sweep), empty HOME, on a machine that ran nothing else of this project | 1683 s (spec check 1465 s, faults 140 s), every figure equal to run AM's; every bench ran 10 to 20% longer than in run AM (the column's ten runs 2936 s against 2468 s together), so the machine's speed varies by that much |
| `.ci/run`, run AP, clean clone of c29d859 (the extracted core), empty HOME | 2623 s (spec check 2198 s); model margin 17.0% at ss_cold, over its limit (design failure log, section 5.9) |
| `.ci/run`, run AR, clean clone of 527291a, empty HOME, on a machine that ran nothing else | 2151 s (spec check 1823 s, faults 161 s); the planted precharge fault stopped the model bench instead of failing its row |
| `.ci/run`, run AS, clean clone of ae5606b, empty HOME, on a machine that ran nothing else | 2289 s (spec check 1970 s, faults 169 s), every figure equal to run AR's, both faults of each configuration caught |
| one corner of the sens bench at tt, `signoff sim` with the sens bench of 620ca87, beside two model runs | 765 s in its six sessions, 271 s from the start of the whole read to the end of the amplifier's sessions |
| one corner of the sens bench at tt, `signoff sim`, run AH, sources of 0a249bb, beside the sizing sweep | 1182 s of CPU, 483 s |
| the same, run AI, amplifier sessions on the driven fixture, one timer session | 690 s of CPU, 322 s |
| the same, run AJ, commit 488baf7 (two timer sessions, latch pull-up 0.6 um) | 699 s of CPU, 303 s |
| the offset bench's 30 samples at ff_hot and at ss_cold, `signoff sim -j 3` each, run AK, commit 488baf7 with the earlier fixture start, beside the sweep | 549 and 598 s of CPU, 252 and 268 s |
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
(`sigma_os_stage2_mv`). The offset runs move the amplifier's devices, and
the delay runs (SAE to DOUT) those of the amplifier and the output latch.
Both simulate the amplifier with its mux, latch and DOUT load, driven by
SAE and SAE_N as the session's nominal run of the whole fixture (timer,
replica column and seven more amplifiers) gave them; against the whole
fixture in every run, the offset sigmas at tt moved by 0.2% or less
(design failure log, section 5.6). At every corner the second-stage device whose
threshold carries the largest share is moved by three of its sigmas, and
the offset bench's search runs with and without the move; the bench prints
the offset move that the sensitivity predicts against the one searched
(`stage2_check_err_pct`). The wordline ends the bitline split, so the
sensing margin is taken on the wordline's window: the mean split when the
selected wordline falls through 10% of VDD, over three times the
root-sum-square of offset sigma, the window's spread times the bitline
slope just before the fall, and the read cell's own spread. Every run of
the bench reports how far its transient got, and an amplifier run that
stopped early is run again in a session of its own (design failure log,
section 5.5).

The cell and timer sessions simulate the sequencer's tail, written by the
bench from the routed netlist (`seq_tail`): its cells from CLK to WL0,
TSTART and PRE_N whole, every other cell input on those nets as gate
devices, and those nets' wire capacitors. At tt one nominal run of the
timer fixture gave a window 2.2% longer with the tail than with the whole
routed sequencer, at a third of the run time (design failure log, section
5.3).

### 4.1 First stage's gain at the trip

The bench prints `stage1_gain`, the first stage's gain (DIB minus DI over
DL minus DLB) when SO or SOB leaves its reset, and `stage1_peak`, the
highest gain of the first stage alone over the run, with the second
stage's clocked tail held off by a 1 V threshold shift. The table gives
both from run AR, on the extracted amplifier.

| corner | stage1_gain | stage1_peak | ratio | second-stage check |
|---|---|---|---|---|
| tt | 3.20 | 3.91 | 0.82 | 1.8% |
| ss_cold | 3.69 | 7.21 | **0.51** | 4.7% |
| ss_hot | 2.14 | 3.05 | **0.70** | 2.3% |
| ff_hot | 1.97 | 2.24 | 0.88 | 0.65% |
| sf_hot | 1.75 | 2.75 | **0.64** | 0.27% |

On the schematic with estimated wires (run AM) the ratio was 0.91 at tt,
0.47 at ss_cold, 0.89 at ss_hot, 1.03 at ff_hot and 0.89 at sf_hot. The
extracted amplifier's wiring on DI and DIB (9 fF each) slows the first
stage, and its peak comes later and lower; the ratioed second stage trips
at the same time as before, so the ratio falls under 0.8 at ss_hot and
sf_hot as well. The PMOS decision stage that the plan proposed trips later
at every corner (design failure log, section 3.7).

### 4.2 Offset sigma, propagated and sampled

The table compares, at each corner of run AR, the propagated offset sigma
with the offset row's 30 fixed-seed samples, both on the extracted core,
and gives the terms of the sensing margin.

| corner | propagated sigma_os | first stage | second stage | offset row, 30 samples | split at WL fall | slope | window | window sigma | cell sigma | margin Cpk |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.86 mV | 3.40 | 3.47 | 5.12 mV | 456 mV | 1415 mV/ns | 0.46 ns | 7.1 ps | 33.1 mV | 4.34 |
| ss_cold | 3.69 mV | 3.34 | 1.58 | 3.97 mV | 403 mV | 754 mV/ns | 0.77 ns | 14.2 ps | 45.3 mV | 2.87 |
| ss_hot | 5.00 mV | 3.39 | 3.67 | 5.27 mV | 368 mV | 628 mV/ns | 0.76 ns | 12.6 ps | 30.9 mV | 3.79 |
| ff_hot | 9.45 mV | 3.62 | 8.72 | 9.32 mV | 464 mV | 1838 mV/ns | 0.34 ns | 4.9 ps | 22.7 mV | 5.90 |
| sf_hot | 5.34 mV | 3.43 | 4.09 | 5.61 mV | 338 mV | 719 mV/ns | 0.61 ns | 10.3 ps | 24.6 mV | 4.28 |

Propagated and sampled sigmas agree within 8% at every corner. At ff_hot
both are 9.3 to 9.5 mV, over the offset row's 8 mV (9.33 mV sampled and
9.30 mV propagated on the schematic in run AM). The searched offsets now
stop at 0.31 mV (README, section 3.3). The row's 30 samples draw every
device of the fixture in netlist order, so the first cut's 6.91 mV there was
a favourable draw: over 200 samples the first cut gave 8.08 mV, and seven
trial variants of the amplifier gave 6.8 to 10.6 mV on the row's samples
(design failure log, section 3.9). The second stage's share at ff_hot
(8.6 mV) is the first cut's; a smaller second stage raises it and a larger
one is slower (section 3.8 of the log, and the sizing front of section
4.3). Over 200 fixed-seed samples of `make offset_mc` (seed 1, samples apart from the row's), the offset sigma is 9.80 mV at ff_hot and 5.14 mV at tt (runs AD and AE, `make offset_mc` on the sources of commit 844697c, 11:43 to 13:35 UTC, partly beside runs AB and AC), so the propagated sigma reads -5% and -8% against them, inside the 15% that the method allows; their means are 0.62 and 0.70 mV. The 200-sample figures are of the schematic. The read cell's own
spread (23 to 45 mV) dominates the margin, because the split at the
wordline's fall is 0.34 to 0.46 V, so global Cpk hardly moves with the
amplifier's sizing. That split is about 30% lower than on the schematic
(0.48 to 0.66 V in run AM), because the drawn precharge and mux add their
wiring to the bitlines and the mux's inner nodes (about 4 fF each) to the
selected pair.

### 4.3 Sizing front

`make pareto` (`trasens/pareto.py`) sweeps the amplifier's sizing over the
points of `benches/pareto/points.toml`: three on the first cut's second
stage (`benches/pareto/sense_amp_first_cut.sp`), three on the PMOS decision
stage of section 3.7 of the design failure log
(`benches/pareto/sense_amp_pmos.sp`), and seven on the revised amplifier
(`cells/sense_amp.sp` as drawn, its second stage at three quarters, half
and five quarters of its widths, longer latch PMOS, a wider input pair, and
the first cut's largest second stage). Each point runs in a copy of the
project: the sens bench at the screening corners ff_hot (where the offset
binds) and ss_cold (where the margin and clock to data bind), reusing the
cell's and the timer's terms of one full run of the design point there,
and the energy bench at tt. Global Cpk is set by the read cell's spread and
hardly moves with the amplifier: 3.18 to 3.20 at ss_cold for seven of the
eleven points that ran, 2.80 for the wider input pair (r6, whose margin
Cpk falls) and 2.83 for r7 (set by clock to data). So it serves as a bar
(1.5, the margin row's), and the front is read energy against the
propagated offset sigma at ff_hot among the points that clear it.

![sizing front](doc/pareto.png)

Run AF (`make pareto`, 2026-12-26, 14:26 to 15:40 UTC, on the sources of
commit 488baf7; r7 added on commit d628871 and the table written again with
`PARETO_REUSE=1`) gives `doc/pareto.csv`, written by `trasens/pareto.py`.
Two of the thirteen points failed at ss_cold and stand in the table
without figures: f2 (a 1 um first-stage tail), whose kickback pulls the
inputs of the first stage's gain runs together, and p3 (large PMOS decision
devices), whose amplifier is still undecided when the offset search reads
its call. p1 and p2 miss the Cpk bar on clock to data at ss_cold, as the
PMOS decision stage did before. The front runs f1, r3, r2, r1, r5, r4, r7,
f3: each step down in offset sigma costs read energy, from 16.9 mV at
2.76 pJ to 6.95 mV at 4.48 pJ.

| point | read energy at tt | offset sigma at ff_hot | global Cpk | fixture clock to data at ss_cold |
|---|---|---|---|---|
| r3, second stage at half its widths | 2.80 pJ | 13.2 mV | 3.19 | 2.99 ns |
| r2, three quarters | 3.12 pJ | 10.6 mV | 3.19 | 3.05 ns |
| **r1, the design point** | 3.44 pJ | 9.30 mV | 3.19 | 3.11 ns |
| r5, latch PMOS 7/0.35 um | 3.53 pJ | 8.97 mV | 3.19 | 3.14 ns |
| r4, five quarters | 3.76 pJ | 8.54 mV | 3.18 | 3.17 ns |
| r7, the first cut's largest second stage | 4.23 pJ | 7.20 mV | 2.83 | 3.29 ns |

The design point stays r1. The only revised point under the offset row's
8 mV is r7, at 0.8 pJ more and 0.18 ns more clock to data at ss_cold in the
fixture, where the column has 0.21 ns left at ss_hot on the schematic and
a trial with drawn cells added 0.65 ns (Architecture, section 11); the
first cut's f3 (6.95 mV) has the second stage that lifted the data lines
above VDD. So the offset row stays unmet at ff_hot (pending list).
`make pareto_confirm POINTS="r1 r2 r5"` reruns the design point and its
two neighbours on the front at all five corners with the offset row's 30
samples (section 4.4).

### 4.4 The design point and its neighbours at every corner

Run AL (`make pareto_confirm POINTS="r1 r2 r5"`, 2026-12-26, 15:17 to
15:57 UTC, in the sweep's copies of commit 488baf7) reran r1 and its two
neighbours on the front at all five corners, with the offset row's 30
fixed-seed samples beside the propagated sigma. `doc/pareto_confirm.csv`
is written by `trasens/pareto.py`. One run failed: sample 11 of r2 at
ss_cold stopped at its operating point ("timestep too small"), so r2 has
no sampled sigma there.

| point | corner | offset row, 30 samples | propagated | difference | global Cpk |
|---|---|---|---|---|---|
| r1 | tt | 5.16 mV | 4.71 mV | -8.6% | 4.57 |
| r1 | ss_cold | 3.80 mV | 3.55 mV | -6.6% | 3.19 |
| r1 | ss_hot | 5.07 mV | 4.67 mV | -8.0% | 3.86 |
| r1 | ff_hot | 9.33 mV | 9.30 mV | -0.3% | 6.53 |
| r1 | sf_hot | 5.35 mV | 4.97 mV | -7.2% | 4.55 |
| r2 | tt / ss_cold / ss_hot / ff_hot / sf_hot | 5.74 / failed / 5.65 / 10.71 / 6.02 mV | 5.16 / 3.64 / 5.14 / 10.57 / 5.52 mV | -10.0 / - / -9.0 / -1.3 / -8.3% | 4.57 / 3.19 / 3.97 / 6.46 / 4.54 |
| r5 | tt / ss_cold / ss_hot / ff_hot / sf_hot | 5.10 / 3.79 / 4.96 / 8.92 / 5.21 mV | 4.66 / 3.54 / 4.59 / 8.97 / 4.87 mV | -8.6 / -6.5 / -7.5 / +0.5 / -6.7% | 4.57 / 3.19 / 3.24 / 6.55 / 4.55 |

The three points keep their order at every corner where all three ran,
the propagated sigma reads 0.3 to 10.0% below the sampled one (0.5% above
for r5 at ff_hot), and none meets 8 mV at ff_hot.

## 5. Error model

`python3 -m trasens.model` (the model bench) predicts the mean split at
the wordline's fall as the column block's mean slope times the timer
block's window, adds the offset, window, cell and noise sigmas in
quadrature, and gives the failures per read Phi(-mu_split / sigma_total).
Its sigmas move the threshold alone on the devices that carry each figure,
so sigma_total reads 9% below the sens bench's margin sigma at tt. The
noise sigma (0.23 to 0.40 mV in run AR) is integrated from a .noise analysis of the
amplifier over the time from SAE to the decision, and is an estimate,
since ngspice has no periodic noise analysis. The table gives the model
against the whole read in run AR, both on the extracted core.

| corner | whole read split | model mu_split | margin error | sigma_total | failures per read |
|---|---|---|---|---|---|
| tt | 455.5 mV | 481.5 mV | 5.7% | 31.7 mV | 1.9e-52 |
| ss_cold | 403.4 mV | 433.0 mV | 7.3% | 44.5 mV | 1.2e-22 |
| ss_hot | 367.9 mV | 389.5 mV | 5.9% | 30.1 mV | 1.6e-38 |
| ff_hot | 463.8 mV | 483.6 mV | 4.3% | 21.8 mV | 2.0e-109 |
| sf_hot | 337.6 mV | 352.8 mV | 4.5% | 24.1 mV | 1.1e-48 |

`make failrate` runs the model bench on the tt process over 1.08 to 1.32 V
and -40 to 125 C and writes `doc/failrate.csv` and `doc/failrate.png`,
both generated by `trasens/failmap.py`. In run V (`make failrate` on the
sources of commit 620ca87, 06:10 to 06:14 UTC) the worst point is 1.08 V
and -40 C, at 7.9e-33 failures per read. That map is of the first cut's
amplifier on the schematic and was not rerun for the revision or the
extracted core, whose mean split at the five corners (table above) is
about 30% lower.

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
| `make datasheet RUN=AR` | regenerates the datasheet's tables and plots (`doc/datasheet_*.rst`, `doc/tcq_corners.png`, `doc/offset_samples.png`) from a sign-off run in `build/signoff/` (or in `SIGNOFF=DIR`, as for run AR in its clean clone), with `trasens/datasheet.py` |
| `make column` | the whole read path reading the checkerboard and its inverse at all five corners, one run a corner and pattern spread over `JOBS` cores (all by default), with each corner's read errors and worst clock to data (the sequencer is synthesised and routed first where needed) |
| `make sens CORNER=ss_hot` | one corner's sensitivities, sigmas and Cpk |
| `make pareto` | the sweep of the amplifier's sizing (`benches/pareto/points.toml`) at the screening corners in `PARETO_CORNERS` (ff_hot and ss_cold), writing `doc/pareto.csv` and `doc/pareto.png` with `trasens/pareto.py`, outside CI; every block is simulated from its schematic (`signoff sim --schematic`), since the points are not drawn; a point whose runs fail stands in the table without figures and fails the target, and `PARETO_REUSE=1` keeps the last sweep's finished runs |
| `make pareto_confirm POINTS="r1 r2"` | the named sweep points at all five corners, with the offset row's 30 samples, into `doc/pareto_confirm.csv` |
| `make offset_mc CORNER=ff_hot` | the offset bench's sigma from 200 fixed-seed samples at one corner, drawn with seed 1 so that no sample is one of the offset row's, outside CI and `make check` |
| `make cell CORNER=ff_hot` | the bitcell's read current, read bump and idle leakage at one corner |
| `make layout` | KLayout draws the precharge, column mux and sense amplifier from their netlists in `cells/` with the kit's PCells into `build/layout/` |
| `make extracted` | Magic's netlist of the drawn amplifier (`signoff extract`) with each device's fingers merged back into one device (`layout/merge_fingers.py`), `build/merged/sense_amp.spice`, which the read path simulates |
| `make layout_rules` | the project's own measure of LU.a, LU.b, M1.e and M2.e on the drawn cells, and of the mux and amplifier stacked |
| `make layout_picture` | writes `doc/core_layout.png`, a generated picture of the drawn cells, committed with its generator `layout/picture.py` |
| `make crossings` | each block's shortest bench and the column at the crossings of the ranges, outside CI (`doc/crossings.rst`) |
| `make test` | the pytest tests of the estimator and the measurements, after synthesising the sequencer netlist that the path tests read |
| `make check` | installs the Python requirements on first use, draws the layout and merges the amplifier's extracted fingers, runs pytest, then `signoff/core.toml` on six jobs while the flow routes the sequencer, then `signoff/trasens.toml` on every core, and prints `signoff/pending` |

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
