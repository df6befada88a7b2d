* ==========================================================================
* colmux.sp  2:1 PMOS column multiplexer
* ==========================================================================

.subckt colmux BL0 BLB0 BL1 BLB1 SEL0_N SEL1_N DL DLB VDD

* column 0
* PMOS passes the near-VDD read signal without a threshold drop
XMP0T BL0  SEL0_N DL  VDD sg13_lv_pmos w=0.8u l=0.13u
XMP0C BLB0 SEL0_N DLB VDD sg13_lv_pmos w=0.8u l=0.13u

* column 1
XMP1T BL1  SEL1_N DL  VDD sg13_lv_pmos w=0.8u l=0.13u
XMP1C BLB1 SEL1_N DLB VDD sg13_lv_pmos w=0.8u l=0.13u

.ends colmux
