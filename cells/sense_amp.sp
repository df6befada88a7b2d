* ==========================================================================
* sense_amp.sp  double-tail latch sense amplifier
* ==========================================================================

.subckt sense_amp DL DLB SAE SAE_N SO SOB VDD VSS

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------

* input pair, 2.5 um2 each for 3.5 mV of threshold offset, L 0.5 um for dL
XMN1  DI   DL    TAIL VSS sg13_lv_nmos w=5u   l=0.5u  ng=2
XMN2  DIB  DLB   TAIL VSS sg13_lv_nmos w=5u   l=0.5u  ng=2

* tail
* Two short devices in series, as weak as the first cut's 0.5/0.5 um tail,
* so the second stage still trips near the first stage's peak gain. One
* off device at L = 0.13 um leaks at least 1.7 nA at ff_hot, and a longer
* channel leaks more in this kit (25 nA for the first cut's tail).
XMNT1 TAIL SAE   FOOT VSS sg13_lv_nmos w=0.5u l=0.13u
XMNT2 FOOT SAE   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* reset
* DI and DIB are restored only once SAE is low and both outputs are back
* at ground, so ISO has closed the isolation pair again before DI rises:
* DI's swing otherwise lifts the floating data line above VDD. The two
* stacks take SO and SOB in opposite order, so both outputs see the same
* load. At 0.6 um the restore's coupling through the input pair lifted
* the reconnected data line 110 mV above VDD at ff_hot, at 0.3 um 76 mV.
XMPR1 RA   SAE   VDD  VDD sg13_lv_pmos w=0.4u l=0.13u
XMPR2 RB   SO    RA   VDD sg13_lv_pmos w=0.4u l=0.13u
XMPR3 DI   SOB   RB   VDD sg13_lv_pmos w=0.4u l=0.13u
XMPR4 RC   SAE   VDD  VDD sg13_lv_pmos w=0.4u l=0.13u
XMPR5 RD   SOB   RC   VDD sg13_lv_pmos w=0.4u l=0.13u
XMPR6 DIB  SO    RD   VDD sg13_lv_pmos w=0.4u l=0.13u

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------
* The latch PMOS current overcomes the output reset devices while DI is
* still near the first stage's peak gain, so the decision is ratioed and
* early. The latch PMOS stay short and strong: at L = 0.6 um the trip came
* at a quarter of the peak gain and SAE to DOUT grew by 0.8 ns at ss_hot.
*
* These sizes are point r1 of the sizing front (run AF, README, section
* 4.3): on the front of read energy against offset sigma at ff_hot, between
* r2 (three quarters of these widths, 3.12 pJ, 10.6 mV) and r5 (latch PMOS
* 7/0.35 um, 3.53 pJ, 9.0 mV), at 3.44 pJ and 9.3 mV. The revised point
* under 8 mV (r7, the first cut's largest second stage, 7.2 mV at 4.23 pJ)
* puts the fixture's clock to data at ss_cold 0.18 ns later, against 0.21
* ns left at ss_hot on the schematic and a trial with drawn cells that put
* clock to data 0.65 ns later (Architecture, section 11).

* tail
XMPT  TOP  SAE_N VDD  VDD sg13_lv_pmos w=8u   l=0.3u  ng=4

* latch, 1.8 um2 PMOS
XMP3  SO   SOB   TOP  VDD sg13_lv_pmos w=6u   l=0.3u  ng=2
XMP4  SOB  SO    TOP  VDD sg13_lv_pmos w=6u   l=0.3u  ng=2
XMN3  SO   SOB   VSS  VSS sg13_lv_nmos w=0.5u l=0.3u
XMN4  SOB  SO    VSS  VSS sg13_lv_nmos w=0.5u l=0.3u

* output reset from DI and DIB, 1.65 um2 each for 3 mV
* Their gates sit at VDD over a grounded channel between reads, about
* 6 nA per um2 at ff_hot.
XMN5  SO   DI    VSS  VSS sg13_lv_nmos w=3.3u l=0.5u  ng=2
XMN6  SOB  DIB   VSS  VSS sg13_lv_nmos w=3.3u l=0.5u  ng=2

* clocked output reset
* Clears SO and SOB as SAE_N rises, ahead of DI. L = 0.5 um keeps its
* release on SAE_N's fall from moving the trip.
XMNR1 SO   SAE_N VSS  VSS sg13_lv_nmos w=0.5u l=0.5u
XMNR2 SOB  SAE_N VSS  VSS sg13_lv_nmos w=0.5u l=0.5u

.ends sense_amp
