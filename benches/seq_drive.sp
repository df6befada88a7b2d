seq_drive  sequencer driving wordline, precharge and select loads
* ==========================================================================
* seq_drive.sp  synthesised sequencer into its bank loads
* ==========================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/seq.spice

.param vdd=1.2
.option method=gear reltol=1e-4

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* Wires are lumped at the far end. Each run is 38 um of a 16 x 16 array of
* 2.4 um wide cells, at 0.2 fF/um (7.6 fF). Its resistance (tens of ohms)
* is left out until the array is drawn.

* 32 access gates of one wordline, gate-only, one 0.3 um finger each
.subckt wl_load WL VSS
XMA  VSS WL VSS VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
* 38 um wordline
XCW  WL VSS cparasitic c=7.6f
.ends wl_load

* 16 precharge units and the replica one, gate-only, one finger a unit
.subckt pre_load PRE_N VDD VSS
XMPBL  VDD PRE_N VDD VDD sg13_lv_pmos w=10.2u l=0.13u ng=17
XMPBLB VDD PRE_N VDD VDD sg13_lv_pmos w=10.2u l=0.13u ng=17
XMPEQ  VDD PRE_N VDD VDD sg13_lv_pmos w=6.8u  l=0.13u ng=17
* 38 um precharge line
XCW    PRE_N VSS cparasitic c=7.6f
.ends pre_load

* eight column muxes, two pass gates each, gate-only
.subckt sel_load SEL_N VDD VSS
XMP  VDD SEL_N VDD VDD sg13_lv_pmos w=12.8u l=0.13u ng=16
* 38 um select line
XCW  SEL_N VSS cparasitic c=7.6f
.ends sel_load

* --------------------------------------------------------------------------
* Supply and stimulus
* --------------------------------------------------------------------------
* Reads at 10, 20, 40, 50 and 60 ns: row 0 column 0, row 15 column 1,
* row 5 column 0 twice, row 10 column 1. REN is low for the edge at 30 ns.
* TDONE rises 1.5 ns after each read edge (TSTART at about 0.7 ns at tt,
* plus 0.8 ns) and falls 1 ns after CLK falls.

VDD vdd 0 {vdd}

VCLK  clk_in   0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0
+                    30n 0 30.1n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0
+                    50n 0 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)
VRST  rst_in   0 pwl(0 0 3n 0 3.1n {vdd})
VREN  ren_in   0 pwl(0 0 7n 0 7.1n {vdd} 27n {vdd} 27.1n 0 37n 0 37.1n {vdd})
VA4   a4_in    0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 57n 0 57.1n {vdd})
VA3   a3_in    0 pwl(0 0 17n 0 17.1n {vdd} 57n {vdd} 57.1n 0)
VA2   a2_in    0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 57n 0 57.1n {vdd})
VA1   a1_in    0 pwl(0 0 17n 0 17.1n {vdd} 57n {vdd} 57.1n 0)
VA0   a0_in    0 pwl(0 0 17n 0 17.1n {vdd} 27n {vdd} 27.1n 0 57n 0 57.1n {vdd})
VTD   tdone_in 0 pwl(0 0 11.45n 0 11.55n {vdd} 16n {vdd} 16.1n 0
+                    21.45n 0 21.55n {vdd} 26n {vdd} 26.1n 0
+                    41.45n 0 41.55n {vdd} 46n {vdd} 46.1n 0
+                    51.45n 0 51.55n {vdd} 56n {vdd} 56.1n 0
+                    61.45n 0 61.55n {vdd} 66n {vdd} 66.1n 0)

* source buffers
XBCLK clk   clk_in   vdd 0 sg13g2_buf_2
XBRST rst_n rst_in   vdd 0 sg13g2_buf_2
XBREN ren   ren_in   vdd 0 sg13g2_buf_2
XBA4  a4    a4_in    vdd 0 sg13g2_buf_2
XBA3  a3    a3_in    vdd 0 sg13g2_buf_2
XBA2  a2    a2_in    vdd 0 sg13g2_buf_2
XBA1  a1    a1_in    vdd 0 sg13g2_buf_2
XBA0  a0    a0_in    vdd 0 sg13g2_buf_2
XBTD  tdone tdone_in vdd 0 sg13g2_buf_2

* --------------------------------------------------------------------------
* Sequencer
* --------------------------------------------------------------------------

XSEQ clk rst_n ren a4 a3 a2 a1 a0 tdone pre_n
+    wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0
+    sel0_n sel1_n tstart vdd 0 seq

XLW0  wl0  0 wl_load
XLW1  wl1  0 wl_load
XLW2  wl2  0 wl_load
XLW3  wl3  0 wl_load
XLW4  wl4  0 wl_load
XLW5  wl5  0 wl_load
XLW6  wl6  0 wl_load
XLW7  wl7  0 wl_load
XLW8  wl8  0 wl_load
XLW9  wl9  0 wl_load
XLW10 wl10 0 wl_load
XLW11 wl11 0 wl_load
XLW12 wl12 0 wl_load
XLW13 wl13 0 wl_load
XLW14 wl14 0 wl_load
XLW15 wl15 0 wl_load

XLP  pre_n  vdd 0 pre_load
XLS0 sel0_n vdd 0 sel_load
XLS1 sel1_n vdd 0 sel_load

* timer input
XCTS tstart 0 cparasitic c=5f

* --------------------------------------------------------------------------
* Measures
* --------------------------------------------------------------------------

.control
set num_threads=1
save clk_in pre_n tstart sel0_n sel1_n vdd
+    wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+    xseq.enable xseq.row_sel[0] xseq.row_sel[5] xseq.row_sel[10] xseq.row_sel[15]
tran 20p 68n
let failed = 0

let vs   = mean(v(vdd))
let half = vs/2
let low  = vs/10
let high = 0.9*vs

* reads: edge time and row
let edge = vector(5)
let row  = vector(5)
compose edge values 10n 20n 40n 50n 60n
compose row  values 0 15 5 5 10

let clk_wl   = vector(5)
let wl_pulse = vector(5)
let pre_wl   = vector(5)
let ts_skew  = vector(5)

let k = 0
while k lt 5
  let t0 = edge[k] - 1n
  let t1 = edge[k] + 5n
  let r  = row[k]
  let tc = -1
  let tw = -1
  let tf = -1
  let tp = -1
  let tl = -1
  let ts = -1
  meas tran tc when v(clk_in)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tw when v(wl$&r)=$&half rise=1 from=$&t0 to=$&t1
  meas tran tf when v(wl$&r)=$&half fall=1 from=$&t0 to=$&t1
  meas tran tp when v(pre_n)=$&high rise=1 from=$&t0 to=$&t1
  meas tran tl when v(wl$&r)=$&low rise=1 from=$&t0 to=$&t1
  meas tran ts when v(tstart)=$&half rise=1 from=$&t0 to=$&t1
  if tc lt 0 or tw lt 0 or tf lt 0 or tp lt 0 or tl lt 0 or ts lt 0
    echo "measure failed in the read at $&t0 s"
    let failed = failed + 1
  else
    let clk_wl[k]   = tw - tc
    let wl_pulse[k] = tf - tw
    let pre_wl[k]   = tl - tp
    let ts_skew[k]  = tw - ts
  end
  let k = k + 1
end

* enable after the row selects, at the three edges that change the row
let ta = -1
let tb = -1
let tc = -1
let td = -1
let te = -1
let tf = -1
let tg = -1
let th = -1
meas tran ta when v(xseq.row_sel[0])=$&half fall=1
meas tran tb when v(xseq.row_sel[15])=$&half rise=1
meas tran tc when v(xseq.enable)=$&half rise=2
meas tran td when v(xseq.row_sel[5])=$&half rise=1
meas tran te when v(xseq.enable)=$&half rise=3
meas tran tf when v(xseq.row_sel[5])=$&half fall=1
meas tran tg when v(xseq.row_sel[10])=$&half rise=1
meas tran th when v(xseq.enable)=$&half rise=5
let margin = vector(3)
if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0 or te lt 0 or tf lt 0 or tg lt 0 or th lt 0
  echo "measure failed for the enable margin"
  let failed = failed + 1
else
  let pair = vector(2)
  let pair[0] = ta
  let pair[1] = tb
  let margin[0] = tc - vecmax(pair)
  let margin[1] = te - td
  let pair[0] = tf
  let pair[1] = tg
  let margin[2] = th - vecmax(pair)
end

* unselected wordlines, own reads left out
let peaks = vector(19)
let n = 0
foreach r 1 2 3 4 6 7 8 9 11 12 13 14
  let pk = -1
  meas tran pk max v(wl$r) from=0 to=68n
  if pk lt 0
    let failed = failed + 1
  else
    let peaks[n] = pk
  end
  let n = n + 1
end
let wrow  = vector(7)
let wfrom = vector(7)
let wto   = vector(7)
compose wrow  values 0    0   15    15  5     5   10
compose wfrom values 0    17n 0     27n 0     57n 0
compose wto   values 9.9n 68n 19.9n 68n 39.9n 68n 59.9n
let k = 0
while k lt 7
  let r  = wrow[k]
  let t0 = wfrom[k]
  let t1 = wto[k]
  let pk = -1
  meas tran pk max v(wl$&r) from=$&t0 to=$&t1
  if pk lt 0
    let failed = failed + 1
  else
    let peaks[n] = pk
  end
  let n = n + 1
  let k = k + 1
end

* figures
let clk_wl_ns        = vecmax(clk_wl) * 1e9
let wl_pulse_ns      = vecmin(wl_pulse) * 1e9
let pre_wl_ns        = vecmin(pre_wl) * 1e9
let wl_glitch_pct    = vecmax(peaks) / vs * 100
let tstart_skew_ns   = vecmax(ts_skew) * 1e9
let enable_margin_ns = vecmin(margin) * 1e9
if failed = 0
  echo "clk_wl_ns = $&clk_wl_ns"
  echo "wl_pulse_ns = $&wl_pulse_ns"
  echo "pre_wl_ns = $&pre_wl_ns"
  echo "wl_glitch_pct = $&wl_glitch_pct"
  echo "tstart_skew_ns = $&tstart_skew_ns"
  echo "enable_margin_ns = $&enable_margin_ns"
else
  echo "seq_drive: $&failed measures failed, no figures printed"
end
.endc

.end
