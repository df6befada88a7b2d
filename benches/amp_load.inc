* ==========================================================================
* amp_load.inc  amplifier with its mux, timer, loads and latch
* ==========================================================================
* Shared by the offset bench and the sensitivity bench's amplifier session.
* The deck that includes it gives the sources: VDD, VSS, VLD (the load
* amplifiers), VAMP (the amplifier and its latch), BLS and BLBS (the
* bitline drives), PRE_IN and EN_IN (precharge and wordline enable).
* The bitlines with the mux and the amplifier with its latch are in
* amp_inputs.inc and amp_outputs.inc, in their places in the netlist (the
* offset bench's mismatch draws follow the order of the devices).
* SAE and SAE_N come from the real timer and ISO from the latch, so the mux
* opens after the decision as it does in the column.

.include ../top/replica_column.sp

.include amp_inputs.inc

* --------------------------------------------------------------------------
* Timer, driven as the sequencer drives it
* --------------------------------------------------------------------------

XPRE  PRE_N PRE_IN VDD VSS sg13g2_buf_8
XTSG  TSTART_N HI EN_IN VDD VSS sg13g2_nand2_1
XTSD  TSTART TSTART_N TDONE VDD VSS sg13g2_nor2_2
XREP  RBL RWL VDD VSS VSS replica_column
XTIM  TSTART PRE_N RWL RBL SAE SAE_N TDONE VDD VSS timer

* TSTART carries a wordline's wire, TDONE seventeen last gates
XCTST  TSTART VSS cparasitic c=7.6f
XTDL   VSS TDONE VSS VSS sg13_lv_nmos w=25u l=0.13u ng=16
XTDP   VDD TDONE VDD VDD sg13_lv_pmos w=38u l=0.13u ng=16
XCTDN  TDONE VSS cparasitic c=16f

* --------------------------------------------------------------------------
* Seven more amplifiers and muxes on the timer's lines
* --------------------------------------------------------------------------

XSAL1 VLD VLD SAE SAE_N SOL1 SOBL1 VLD VSS sense_amp
XSAL2 VLD VLD SAE SAE_N SOL2 SOBL2 VLD VSS sense_amp
XSAL3 VLD VLD SAE SAE_N SOL3 SOBL3 VLD VSS sense_amp
XSAL4 VLD VLD SAE SAE_N SOL4 SOBL4 VLD VSS sense_amp
XSAL5 VLD VLD SAE SAE_N SOL5 SOBL5 VLD VSS sense_amp
XSAL6 VLD VLD SAE SAE_N SOL6 SOBL6 VLD VSS sense_amp
XSAL7 VLD VLD SAE SAE_N SOL7 SOBL7 VLD VSS sense_amp
XMXL1 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL2 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL3 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL4 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL5 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL6 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux
XMXL7 VLD VLD VLD VLD SEL0_N SEL1_N VSS VLD VLD VLD colmux

* isolation wire, 10 um back from the latch
XCISO  ISO   VSS cparasitic c=2f

.include amp_outputs.inc
