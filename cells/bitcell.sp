* ==========================================================================
* bitcell.sp  6T SRAM bitcell on logic rules
* ==========================================================================

.subckt bitcell BL BLB WL VDD VSS VSUB

* NMOS bodies sit on the substrate (VSUB), apart from the sources, so that
* a raised array source in sleep also back-biases the pull-downs

* access
* 0.2 um sits at the narrow-width leakage minimum of sg13_lv (0.15 um leaks more)
* minimum L on purpose, since a longer NMOS channel leaks more in this kit
XMAQ  BL  WL Q  VSUB sg13_lv_nmos w=0.2u  l=0.13u
XMAQB BLB WL QB VSUB sg13_lv_nmos w=0.2u  l=0.13u

* pull-down
* cell ratio 1.5 keeps the read bump under 0.25 V at fs and ff, -40 and 125 C
XMDQ  Q  QB VSS VSUB sg13_lv_nmos w=0.3u  l=0.13u
XMDQB QB Q  VSS VSUB sg13_lv_nmos w=0.3u  l=0.13u

* pull-up
* pull-up ratio 0.2 (0.15/0.5 against 0.2/0.13) keeps the cell writable
* long L cuts the off current of the pull-up by a factor of six
XMUQ  Q  QB VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMUQB QB Q  VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends bitcell
