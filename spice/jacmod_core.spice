* JACMOD analog modulator core
*
* HOLD and UNIT are the self-test selects. They are plain inputs here and
* are held low by the benches until the test-mode controller drives them.

.subckt jacmod_core VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS CLK HOLD UNIT DOUT

xphase VDDA VSSA CLK P1 P1B P2 P2B P1D P1DB P2D P2DB phase_gen

xbias VDDA VSSA IBIAS IB_OTA1 IB_OTA2 IB_CMP bias

xint1 VDDA VSSA VINP VINN VCM VREFP VREFN OUT1P OUT1N IB_OTA1
+ P1 P1B P2 P2B SIN SINB SCM SCMB DP DPB DN DNB
+ SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B integrator1

xint2 VDDA VSSA OUT1P OUT1N VCM VREFP VREFN OUT2P OUT2N IB_OTA2
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB integrator2

* reset while P1 is low, decide as P1 rises
xcmp VDDA VSSA OUT2P OUT2N P1B CMPP CMPN IB_CMP comparator

xlogic VDDA VSSA CMPP CMPN P1 P2 P1D P2D HOLD UNIT BIT DOUT
+ SIN SINB SCM SCMB DP DPB DN DNB SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B
+ decision_logic

* routing between blocks, estimated
cwp1 P1 VSSA 30f
cwp1b P1B VSSA 30f
cwp2 P2 VSSA 30f
cwp2b P2B VSSA 30f
cwp1d P1D VSSA 20f
cwp1db P1DB VSSA 20f
cwp2d P2D VSSA 10f
cwdp DP VSSA 30f
cwdpb DPB VSSA 30f
cwdn DN VSSA 30f
cwdnb DNB VSSA 30f
cwout1p OUT1P VSSA 20f
cwout1n OUT1N VSSA 20f
cwout2p OUT2P VSSA 10f
cwout2n OUT2N VSSA 10f
.ends jacmod_core
