* ==========================================================================
* bank_loads.sp  wires and other columns on the core's lines
* ==========================================================================
* The core's loads, and the timer's in the sensitivity bench's timer session.

.subckt bank_loads WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N SEL0_N SEL1_N SAE SAE_N TSTART TDONE WAKE VSSA VDD_LOAD VSS

* ------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------
* Floorplan estimate at 0.2 fF/um: wordlines, PRE_N, the select lines, SAE,
* SAE_N and VSSA cross 16 columns of 2.4 um (38 um). TDONE runs along
* the 16 wordline drivers and 20 um to the timer (80 um), WAKE 20 um.
* TSTART carries a wordline's wire. The timer's gates on it load it a little
* more than a wordline's 32 access devices do, so it takes no dummy cells
* and falls with the wordline.

XCWL0  WL0  VSS cparasitic c=7.6f
XCWL1  WL1  VSS cparasitic c=7.6f
XCWL2  WL2  VSS cparasitic c=7.6f
XCWL3  WL3  VSS cparasitic c=7.6f
XCWL4  WL4  VSS cparasitic c=7.6f
XCWL5  WL5  VSS cparasitic c=7.6f
XCWL6  WL6  VSS cparasitic c=7.6f
XCWL7  WL7  VSS cparasitic c=7.6f
XCWL8  WL8  VSS cparasitic c=7.6f
XCWL9  WL9  VSS cparasitic c=7.6f
XCWL10 WL10 VSS cparasitic c=7.6f
XCWL11 WL11 VSS cparasitic c=7.6f
XCWL12 WL12 VSS cparasitic c=7.6f
XCWL13 WL13 VSS cparasitic c=7.6f
XCWL14 WL14 VSS cparasitic c=7.6f
XCWL15 WL15 VSS cparasitic c=7.6f
XCPRE  PRE_N  VSS cparasitic c=7.6f
XCSEL0 SEL0_N VSS cparasitic c=7.6f
XCSEL1 SEL1_N VSS cparasitic c=7.6f
XCSAE  SAE    VSS cparasitic c=7.6f
XCSAEN SAE_N  VSS cparasitic c=7.6f
XCVSA  VSSA   VSS cparasitic c=7.6f
XCTST  TSTART VSS cparasitic c=7.6f
XCTDN  TDONE  VSS cparasitic c=16f
XCWAK  WAKE   VSS cparasitic c=4f

* ------------------------------------------------------------------------
* Rest of the bank
* ------------------------------------------------------------------------
* Real leaf cells on VDD_LOAD where they are few, so that their gate charge
* stays on the drivers' supplies and their own current stays out of the
* energy sum.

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

* seven more muxes on each select line
XMUXL1 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL2 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL3 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL4 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL5 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL6 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux
XMUXL7 VDD_LOAD VDD_LOAD VDD_LOAD VDD_LOAD SEL0_N SEL1_N VSS VDD_LOAD VDD_LOAD VDD_LOAD colmux

* fourteen more cells on every wordline
* Gate-only kit NMOS of the same gate area as 28 access devices (0.2 um by
* 0.13 um), with source and drain at VSS, so the channel inverts as a read
* cell's does.
XWLL0  VSS WL0  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL1  VSS WL1  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL2  VSS WL2  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL3  VSS WL3  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL4  VSS WL4  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL5  VSS WL5  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL6  VSS WL6  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL7  VSS WL7  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL8  VSS WL8  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL9  VSS WL9  VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL10 VSS WL10 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL11 VSS WL11 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL12 VSS WL12 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL13 VSS WL13 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL14 VSS WL14 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4
XWLL15 VSS WL15 VSS VSS sg13_lv_nmos w=5.6u l=0.13u ng=4

.ends bank_loads
