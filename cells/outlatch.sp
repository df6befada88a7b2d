* ==========================================================================
* outlatch.sp  low-leakage set-reset output latch
* ==========================================================================

.subckt outlatch SO SOB DOUT ISO VDD VSS

* Every node is static between reads, with SO and SOB low. An off NMOS
* leaks at least 1.7 nA at ff_hot at any width, and more at longer
* channels, so NMOS stay at 0.13 um and each one that is off between reads
* has a second off NMOS in series. A PMOS that is off between reads stands
* alone and takes a channel long enough for under 1 nA at ff_hot.

* --------------------------------------------------------------------------
* Input inverters
* --------------------------------------------------------------------------
* The latch state changes the Miller load of a NAND input. Driving the
* latch straight from SO and SOB gave the amplifier a 13 mV offset that
* followed the last read, so each output first sees one inverter of fixed
* state. Its three gates draw less charge from SO below mid-rail than the
* earlier single inverter, and no more over the whole edge.

* minimum, restores SN after the read
XMPS  SN   SO   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
* stack, narrow drain side for less Miller charge; 0.25/0.3 um was too
* slow for the extracted core (design failure log, section 4.9)
XMNS1 SN   SO   SM   VSS sg13_lv_nmos w=0.35u l=0.13u
XMNS2 SM   SO   VSS  VSS sg13_lv_nmos w=0.4u  l=0.13u

XMPR  RN   SOB  VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
XMNR1 RN   SOB  RM   VSS sg13_lv_nmos w=0.35u l=0.13u
XMNR2 RM   SOB  VSS  VSS sg13_lv_nmos w=0.4u  l=0.13u

* --------------------------------------------------------------------------
* Latch, DOUT = nand(SN, QB) and QB = nand(RN, DOUT)
* --------------------------------------------------------------------------
* DOUT is the set side's own node and carries the flip-flop D pin and
* 4 fF of wire. A separate driver would add one more PMOS that is off
* between reads and must switch fast. Note that noise coupled onto the
* DOUT wire reaches the latch directly. Q follows DOUT through XMND1
* between reads (a threshold below VDD when high), and the benches set
* the stored state on Q and QB.

* set side
* DOUT must settle within 1 ns of the decision at ss_hot, or the slice
* still draws several uA then (design failure log, sections 4.8 and 4.9)
XMPD  DOUT SN   VDD  VDD sg13_lv_pmos w=1u    l=0.35u
* keeper, 0.33 nA off, short enough to keep QB light
XMKD  DOUT QB   VDD  VDD sg13_lv_pmos w=0.15u l=0.7u
* cuts the pull-down while SN is low, and sits in SOB's path to DOUT
XMND1 DOUT SN   Q    VSS sg13_lv_nmos w=0.3u  l=0.13u
* stack, SOB to DOUT in time
XMND2 Q    QB   DB   VSS sg13_lv_nmos w=0.5u  l=0.13u
XMND3 DB   QB   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u

* reset side
* QB in time for SOB to DOUT
XMPB  QB   RN   VDD  VDD sg13_lv_pmos w=0.6u  l=0.4u
* keeper, 0.24 nA off
XMKB  QB   DOUT VDD  VDD sg13_lv_pmos w=0.15u l=1u
* minimum, QB falls untimed within the read
XMNB1 QB   RN   BA   VSS sg13_lv_nmos w=0.15u l=0.13u
* three in series, 0.29 nA off
XMNB2 BA   DOUT BB   VSS sg13_lv_nmos w=0.2u  l=0.13u
XMNB3 BB   DOUT BC   VSS sg13_lv_nmos w=0.2u  l=0.13u
XMNB4 BC   DOUT VSS  VSS sg13_lv_nmos w=0.2u  l=0.13u

* --------------------------------------------------------------------------
* Isolation, ISO = SO or SOB
* --------------------------------------------------------------------------
* The selected mux opens as soon as either output leaves reset, so the
* input pair stops pulling the bitlines once the amplifier has decided.
* Near its trip point the amplifier decides late and the mux stays closed,
* so the data lines keep the bitlines' capacitance until the latch resolves.
* The pull-ups take SN and RN directly. A single pull-up behind a
* pass-transistor AND of SN and RN would leak half as much, but in trial
* runs the extra stage made ISO about 150 ps later at ss_cold and ss_hot.

* 0.9 nA off each, SO to ISO in time
XMIS  ISO  SN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.35u
XMIR  ISO  RN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.35u
* minimum, ISO falls untimed after the read
XMNI1 ISO  SN   IM   VSS sg13_lv_nmos w=0.15u l=0.13u
XMNI2 IM   RN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u

.ends outlatch
