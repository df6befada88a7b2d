Mismatch draw held through alter, alterparam and reset
* ==========================================================================
* mismatch_hold.sp  one sample's device parameters across a search
* ==========================================================================

.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=1
.param vg=0.6
VD d 0 1.2
VG g 0 {vg}
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
op
print @n.xm1.nsg13_lv_nmos[delvto] @n.xm1.nsg13_lv_nmos[factuo]
alter vg dc=0.61
op
print @n.xm1.nsg13_lv_nmos[delvto] @n.xm1.nsg13_lv_nmos[factuo]
alterparam vg=0.62
reset
op
print @n.xm1.nsg13_lv_nmos[delvto] @n.xm1.nsg13_lv_nmos[factuo]
.endc
.end
