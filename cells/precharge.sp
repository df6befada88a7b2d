* ==========================================================================
* precharge.sp  bitline pair precharge and equaliser
* ==========================================================================

.subckt precharge BL BLB PRE_N VDD

* pull-ups
* 0.6 um restores a 0.3 V read swing on 25 fF within 1 ns at ss_cold
XMPBL  BL  PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* equaliser
XMPEQ  BL  PRE_N BLB VDD sg13_lv_pmos w=0.4u l=0.13u

.ends precharge
