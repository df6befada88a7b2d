* ==========================================================================
* slice.sp  one output bit: column pair, mux, amplifier, latch
* ==========================================================================

.subckt slice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N SAE SAE_N DOUT VDD_SLICE VDD_AMP VDD_LATCH VSSA VSS

* column pair, sources on the array's own line
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_SLICE VSSA VSS column
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD_SLICE VSSA VSS column
XPRE0 BL0 BLB0 PRE_N VDD_SLICE precharge
XPRE1 BL1 BLB1 PRE_N VDD_SLICE precharge

* mux and data lines
XMUX  BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N ISO DL DLB VDD_SLICE colmux
* DL and DLB run from the mux straight into the amplifier drawn under it.
* ISO comes 10 um back from the latch.
XCISO ISO VSS cparasitic c=2f

* sensing and output
XSA   DL DLB SAE SAE_N SO SOB VDD_AMP VSS sense_amp
XOL   SO SOB DOUT ISO VDD_LATCH VSS outlatch

.ends slice
