* ==========================================================================
* sense_amp_first_cut.sp  first cut's amplifier, drawn and swept
* ==========================================================================

.subckt sense_amp DL DLB SAE SAE_N SO SOB VDD VSS

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------

* input pair, 2.5 um2 each for 3.5 mV of threshold offset, L 0.5 um for dL
XMN1  DI   DL    TAIL VSS sg13_lv_nmos w=5u   l=0.5u  ng=2
XMN2  DIB  DLB   TAIL VSS sg13_lv_nmos w=5u   l=0.5u  ng=2

* tail
* A weak 0.5/0.5 um tail stretches the integration, so that the first stage
* gains more before the second stage trips. Note that a longer NMOS channel
* leaks more in this kit (25 nA here at ff_hot with SAE low).
XMNT  TAIL SAE   VSS  VSS sg13_lv_nmos w=0.5u l=0.5u

* reset, minimum size because the low half gives 5 ns
XMPR1 DI   SAE   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u
XMPR2 DIB  SAE   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------
* With the inputs at VDD the pair leaves saturation once DI falls to about
* 0.8 V, long before the output reset devices release near their threshold,
* so the first stage's gain has mostly collapsed when the latch decides.
* The output reset and the latch PMOS therefore carry area, and the PMOS
* stay strong so that they outweigh the reset pair's conductance early.

* tail, wider than the latch PMOS so that TOP stays near VDD
XMPT  TOP  SAE_N VDD  VDD sg13_lv_pmos w=8u   l=0.3u  ng=4

* latch, 1.8 um2 PMOS for 1.6 mV
XMP3  SO   SOB   TOP  VDD sg13_lv_pmos w=6u   l=0.3u  ng=2
XMP4  SOB  SO    TOP  VDD sg13_lv_pmos w=6u   l=0.3u  ng=2
XMN3  SO   SOB   VSS  VSS sg13_lv_nmos w=0.5u l=0.3u
XMN4  SOB  SO    VSS  VSS sg13_lv_nmos w=0.5u l=0.3u

* output reset from DI and DIB, 1.65 um2 each for 3 mV
XMN5  SO   DI    VSS  VSS sg13_lv_nmos w=3.3u l=0.5u  ng=2
XMN6  SOB  DIB   VSS  VSS sg13_lv_nmos w=3.3u l=0.5u  ng=2

.ends sense_amp
