* ==========================================================================
* trasens.sp  sequencer driving the read path core
* ==========================================================================

.subckt trasens CLK RST_N REN A4 A3 A2 A1 A0 DOUT
+ VDD_SEQ VDD_TIMER VDD_SLICE VDD_AMP VDD_LATCH VDD_LOAD VSS

* sequencer
XSEQ CLK RST_N REN A4 A3 A2 A1 A0 TDONE PRE_N
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ SEL0_N SEL1_N TSTART WAKE VDD_SEQ VSS seq

* read path
XCORE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N TSTART TDONE WAKE DOUT VDD_TIMER VDD_SLICE VDD_AMP VDD_LATCH VDD_LOAD VSS core

.ends trasens
