* JACMOD second integrator: branch2, Ci2 and ota2
*
* Same sense as integrator1: OUTP - OUTN grows by (Cs2/Ci2) times the
* first integrator's output minus the DAC level in every P2.

.subckt integrator2 VDDA VSSA INP INN VCM VREFP VREFN OUTP OUTN IBN
+ P1 P1B P2 P2B P1D P1DB DP DPB DN DNB

xbranch VDDA VSSA INP INN VREFP VREFN VREFP SUMP SUMN P1 P1B P2 P2B P1D P1DB
+ DP DPB DN DNB branch2

* Ci2, 0.5 pF a side as two copies of the 0.25 pF Cs2 unit
xcip1 SUMP OUTP cap_cmim w=12.8u l=12.8u m=1
xcip2 SUMP OUTP cap_cmim w=12.8u l=12.8u m=1
xcin1 SUMN OUTN cap_cmim w=12.8u l=12.8u m=1
xcin2 SUMN OUTN cap_cmim w=12.8u l=12.8u m=1

xota VDDA VSSA SUMP SUMN OUTN OUTP VCM IBN CMX CMX P1 P1B P2 P2B ota2

* routing, estimated
cwsump SUMP VSSA 15f
cwsumn SUMN VSSA 15f
cwoutp OUTP VSSA 20f
cwoutn OUTN VSSA 20f
.ends integrator2
