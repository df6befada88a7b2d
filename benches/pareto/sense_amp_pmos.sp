* ==========================================================================
* sense_amp_pmos.sp  double tail with PMOS decision devices
* ==========================================================================

.subckt sense_amp DL DLB SAE SAE_N SO SOB VDD VSS

* --------------------------------------------------------------------------
* First stage
* --------------------------------------------------------------------------

* input pair
XMN1  DI    DL    TAIL  VSS sg13_lv_nmos w=5u   l=0.5u  ng=2
XMN2  DIB   DLB   TAIL  VSS sg13_lv_nmos w=5u   l=0.5u  ng=2

* tail, opened by RUN and SAE in series
XMNS  TAIL  RUN   FOOT  VSS sg13_lv_nmos w=1u   l=0.13u
XMNT1 FOOT  SAE   FOOTM VSS sg13_lv_nmos w=0.2u l=0.13u
XMNT2 FOOTM SAE   VSS   VSS sg13_lv_nmos w=0.2u l=0.13u

* reset
XMPR1 DI    SAE   VDD   VDD sg13_lv_pmos w=0.3u l=0.13u
XMPR2 DIB   SAE   VDD   VDD sg13_lv_pmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* Second stage
* --------------------------------------------------------------------------
* DI and DIB drive PMOS decision devices, each in series with its latch
* PMOS under the clocked tail, so the side whose DI falls first pulls its
* output up.

* tail
XMPT  TOP   SAE_N VDD   VDD sg13_lv_pmos w=4u   l=0.13u

* decision devices
XMPD1 XA    DI    TOP   VDD sg13_lv_pmos w=4u   l=0.2u
XMPD2 XB    DIB   TOP   VDD sg13_lv_pmos w=4u   l=0.2u

* latch
XMPL1 SO    SOB   XA    VDD sg13_lv_pmos w=2u   l=0.2u
XMPL2 SOB   SO    XB    VDD sg13_lv_pmos w=2u   l=0.2u
XMNL1 SO    SOB   VSS   VSS sg13_lv_nmos w=1u   l=0.2u
XMNL2 SOB   SO    VSS   VSS sg13_lv_nmos w=1u   l=0.2u

* output reset
XMNR1 SO    SAE_N VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMNR2 SOB   SAE_N VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

* --------------------------------------------------------------------------
* First-stage stop
* --------------------------------------------------------------------------
* RUN is the NOR of SO and SOB. It closes the first stage's tail as soon as
* either output rises, so DI and DIB stop discharging once the latch has
* decided.

XMPN1 RUNP  SO    VDD   VDD sg13_lv_pmos w=0.3u l=0.13u
XMPN2 RUN   SOB   RUNP  VDD sg13_lv_pmos w=0.3u l=0.13u
XMNN1 RUN   SO    RUNA  VSS sg13_lv_nmos w=0.3u l=0.13u
XMNN2 RUNA  SO    VSS   VSS sg13_lv_nmos w=0.3u l=0.13u
XMNN3 RUN   SOB   RUNB  VSS sg13_lv_nmos w=0.3u l=0.13u
XMNN4 RUNB  SOB   VSS   VSS sg13_lv_nmos w=0.3u l=0.13u

.ends sense_amp
