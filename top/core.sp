* ==========================================================================
* core.sp  critical column pair, timer and bank loads
* ==========================================================================

.subckt core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N TSTART TDONE WAKE DOUT VDD_TIMER VDD_SLICE VDD_AMP VDD_LATCH VDD_LOAD VSS

* columns 14 and 15, output bit 7
XSLICE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N SAE SAE_N DOUT VDD_SLICE VDD_AMP VDD_LATCH VSSA VSS slice

* replica timer
XREP RBL RWL VDD_TIMER VSSA VSS replica_column
XTIM TSTART PRE_N RWL RBL SAE SAE_N TDONE VDD_TIMER VSS timer

* array source, footer on while awake and clamp asleep
XSLP VSSA WAKE VSS array_sleep

* wires and the rest of the bank
XLOAD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N SAE SAE_N TSTART TDONE WAKE VSSA VDD_LOAD VSS bank_loads

.ends core
