* ==========================================================================
* replica_cell.sp  timing replica cell, storage held at 0
* ==========================================================================

.subckt replica_cell RBL RWL VDD VSS VSUB

* QB is tied to VDD, so Q holds 0 and RWL high pulls RBL down through the
* same access and pull-down stack as a read cell. Every device and both
* access gates are kept, so RBL and RWL see a bitcell's junction and gate load.

* access
XMAQ  RBL RWL Q   VSUB sg13_lv_nmos w=0.2u  l=0.13u
XMAQB VDD RWL VDD VSUB sg13_lv_nmos w=0.2u  l=0.13u

* pull-down
XMDQ  Q   VDD VSS VSUB sg13_lv_nmos w=0.3u  l=0.13u
XMDQB VDD Q   VSS VSUB sg13_lv_nmos w=0.3u  l=0.13u

* pull-up
XMUQ  Q   VDD VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XMUQB VDD Q   VDD VDD sg13_lv_pmos w=0.15u l=0.5u

.ends replica_cell
