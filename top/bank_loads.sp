* ==========================================================================
* bank_loads.sp  wires and other columns on the core's lines
* ==========================================================================
* The core's loads. The sensitivity bench's timer session takes the timer's
* lines and one row from here as well.
*
* The drawn precharge units, muxes and amplifiers carry PRE_N, the select
* lines, SAE and SAE_N across their own width, so those wires come with
* their extracted netlists. The other wires are a floorplan estimate at
* 0.2 fF/um: wordlines and VSSA cross 16 columns of 2.4 um (38 um) over the
* array, which is not drawn, TDONE runs along the 16 wordline drivers and
* 20 um to the timer (80 um), WAKE 20 um.
*
* Real leaf cells on VDD_LOAD where they are few, so that their gate charge
* stays on the drivers' supplies and their own current stays out of the
* energy sum.

.subckt bank_loads WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N SAE SAE_N TSTART TDONE WAKE VSSA VDD_LOAD VSS
XTIM PRE_N SAE SAE_N TSTART TDONE WAKE VSSA VDD_LOAD VSS timer_loads
XSEL SEL0_N SEL1_N VDD_LOAD VSS select_loads
XROW0  WL0  VSS row_load
XROW1  WL1  VSS row_load
XROW2  WL2  VSS row_load
XROW3  WL3  VSS row_load
XROW4  WL4  VSS row_load
XROW5  WL5  VSS row_load
XROW6  WL6  VSS row_load
XROW7  WL7  VSS row_load
XROW8  WL8  VSS row_load
XROW9  WL9  VSS row_load
XROW10 WL10 VSS row_load
XROW11 WL11 VSS row_load
XROW12 WL12 VSS row_load
XROW13 WL13 VSS row_load
XROW14 WL14 VSS row_load
XROW15 WL15 VSS row_load
.ends bank_loads

* --------------------------------------------------------------------------
* Timer's lines
* --------------------------------------------------------------------------
* TSTART carries a wordline's wire. The timer's gates on it load it a little
* more than a wordline's 32 access devices do, so it takes no dummy cells
* and falls with the wordline.

.subckt timer_loads PRE_N SAE SAE_N TSTART TDONE WAKE VSSA VDD_LOAD VSS

* wires
XCVSA  VSSA   VSS cparasitic c=7.6f
XCTST  TSTART VSS cparasitic c=7.6f
XCTDN  TDONE  VSS cparasitic c=16f
XCWAK  WAKE   VSS cparasitic c=4f

* seven more amplifiers on SAE and SAE_N
XSAL1 VDD_LOAD VDD_LOAD SAE SAE_N SOL1 SOBL1 VDD_LOAD VSS sense_amp
XSAL2 VDD_LOAD VDD_LOAD SAE SAE_N SOL2 SOBL2 VDD_LOAD VSS sense_amp
XSAL3 VDD_LOAD VDD_LOAD SAE SAE_N SOL3 SOBL3 VDD_LOAD VSS sense_amp
XSAL4 VDD_LOAD VDD_LOAD SAE SAE_N SOL4 SOBL4 VDD_LOAD VSS sense_amp
XSAL5 VDD_LOAD VDD_LOAD SAE SAE_N SOL5 SOBL5 VDD_LOAD VSS sense_amp
XSAL6 VDD_LOAD VDD_LOAD SAE SAE_N SOL6 SOBL6 VDD_LOAD VSS sense_amp
XSAL7 VDD_LOAD VDD_LOAD SAE SAE_N SOL7 SOBL7 VDD_LOAD VSS sense_amp

* fourteen more precharge units on PRE_N
XPREL1  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL2  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL3  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL4  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL5  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL6  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL7  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL8  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL9  VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL10 VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL11 VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL12 VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL13 VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge
XPREL14 VDD_LOAD VDD_LOAD PRE_N VDD_LOAD precharge

.ends timer_loads

* --------------------------------------------------------------------------
* Select lines
* --------------------------------------------------------------------------

.subckt select_loads SEL0_N SEL1_N VDD_LOAD VSS

* seven more muxes on each select line
XMUXL1 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL2 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL3 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL4 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL5 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL6 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL7 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux

.ends select_loads

* --------------------------------------------------------------------------
* One wordline
* --------------------------------------------------------------------------
* Its wire and fourteen more cells. Gate-only kit NMOS of the same gate area
* as 28 access devices (0.2 um by 0.13 um), with source and drain at VSS, so
* the channel inverts as a read cell's does.

.subckt row_load WL VSS
XCWL WL  VSS cparasitic c=7.6f
XWLL VSS WL  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
.ends row_load
