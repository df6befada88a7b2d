* ==========================================================================
* outlatch.sp  set-reset output latch and driver
* ==========================================================================

.subckt outlatch SO SOB DOUT ISO VDD VSS

* NMOS devices stay at 0.13 um, which leaks least in this kit. PMOS that
* are off between reads get 0.2 or 0.3 um to cut their leakage at 125 C.

* input buffers
* The latch state changes the Miller load of a NOR input. Driving the NORs
* straight from SO and SOB gave the amplifier a 13 mV offset that followed
* the last read, so each output first sees one inverter of fixed state.
XMPS1 SN   SO   VDD  VDD sg13_lv_pmos w=0.4u l=0.13u
XMNS1 SN   SO   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMPS2 S    SN   VDD  VDD sg13_lv_pmos w=0.6u l=0.3u
XMNS2 S    SN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMPR1 RN   SOB  VDD  VDD sg13_lv_pmos w=0.4u l=0.13u
XMNR1 RN   SOB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMPR2 R    RN   VDD  VDD sg13_lv_pmos w=0.6u l=0.3u
XMNR2 R    RN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* set side, Q = nor(R, QB)
XMPQ1 QA   R    VDD  VDD sg13_lv_pmos w=1u   l=0.2u
XMPQ2 Q    QB   QA   VDD sg13_lv_pmos w=1u   l=0.2u
XMNQ1 Q    R    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMNQ2 Q    QB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* reset side, QB = nor(S, Q)
XMPB1 QBA  S    VDD  VDD sg13_lv_pmos w=1u   l=0.2u
XMPB2 QB   Q    QBA  VDD sg13_lv_pmos w=1u   l=0.2u
XMNB1 QB   S    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u
XMNB2 QB   Q    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u

* output driver, flip-flop D pin and 4 fF of wire
XMPD  DOUT QB   VDD  VDD sg13_lv_pmos w=1.2u l=0.2u
XMND  DOUT QB   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* isolation, ISO = SO or SOB
* The selected mux opens as soon as either output leaves reset, so the
* input pair stops pulling the bitlines once the amplifier has decided.
* Near its trip point the amplifier decides late and the mux stays closed,
* so the data lines keep the bitlines' capacitance until the latch resolves.
XMIP1 ISO  SN   VDD  VDD sg13_lv_pmos w=0.3u l=0.3u
XMIP2 ISO  RN   VDD  VDD sg13_lv_pmos w=0.3u l=0.3u
XMIN1 ISO  SN   ISOM VSS sg13_lv_nmos w=0.5u l=0.13u
XMIN2 ISOM RN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

.ends outlatch
