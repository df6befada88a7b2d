* ==========================================================================
* colmux.sp  2:1 PMOS column multiplexer with isolation pair
* ==========================================================================

.subckt colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N ISO DL DLB VDD

* column 0
* PMOS passes the near-VDD read signal without a threshold drop
XMP0T BL0  SEL0_N MX  VDD sg13_lv_pmos w=0.8u l=0.13u
XMP0C BLB0 SEL0_N MXB VDD sg13_lv_pmos w=0.8u l=0.13u

* column 1
XMP1T BL1  SEL1_N MX  VDD sg13_lv_pmos w=0.8u l=0.13u
XMP1C BLB1 SEL1_N MXB VDD sg13_lv_pmos w=0.8u l=0.13u

* isolation
* The select lines stay static between reads. ISO rises once the amplifier
* has decided, so that its input pair stops pulling the selected bitlines
* down; it is low through integration and through precharge of DL and DLB.
XMIT  MX   ISO    DL  VDD sg13_lv_pmos w=1u   l=0.13u
XMIC  MXB  ISO    DLB VDD sg13_lv_pmos w=1u   l=0.13u

.ends colmux
