* ==========================================================================
* array_sleep.sp  array source footer and sleep clamp
* ==========================================================================

.subckt array_sleep VSSA WAKE VSS

* footer
* A whole row of 16 cells and the 4 replica cells lifts VSSA by 7 mV at tt,
* and a sleeping VSSA is within 10 mV of VSS 0.6 ns after WAKE rises. At
* twice the width the read lift halves, but the footer leaks twice as much
* asleep.
XMF VSSA WAKE VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10

* clamp
* Diode-connected, so VSSA rises on the array's leakage until the clamp
* carries it, and its threshold tracks the cells' over the corners. Half
* a micron holds VSSA near 0.3 V at ff_hot. Below that, the clamp's
* current falls about tenfold per 0.1 V while the cells' leakage hardly
* moves, so a narrower clamp would gain little and raise VSSA at the cold
* corners.
XMC VSSA VSSA VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends array_sleep
