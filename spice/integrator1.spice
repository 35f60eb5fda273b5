* JACMOD first integrator: four input units, Ci1 and ota1
*
* OUTP and OUTN name the integrator's own sense: OUTP - OUTN grows by
* (Cs1/Ci1) times the input minus the DAC level in every P2. Ci1 therefore
* runs from each summing node to the output of the same name, which is the
* opposite-sign output of ota1.

.subckt integrator1 VDDA VSSA VINP VINN VCM VREFP VREFN OUTP OUTN IBN
+ P1 P1B P2 P2B SIN SINB SCM SCMB DP DPB DN DNB
+ SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B

* unit 0 carries the self-test reference
xunit0 VDDA VSSA VINP VINN VCM VREFP VREFN VREFP SUMP SUMN P1 P1B P2 P2B
+ SIN0 SIN0B SCM0 SCM0B SP0 SP0B SN0 SN0B input_unit
xunit1 VDDA VSSA VINP VINN VCM VREFP VREFN VREFP SUMP SUMN P1 P1B P2 P2B
+ SIN SINB SCM SCMB DP DPB DN DNB input_unit
xunit2 VDDA VSSA VINP VINN VCM VREFP VREFN VREFP SUMP SUMN P1 P1B P2 P2B
+ SIN SINB SCM SCMB DP DPB DN DNB input_unit
xunit3 VDDA VSSA VINP VINN VCM VREFP VREFN VREFP SUMP SUMN P1 P1B P2 P2B
+ SIN SINB SCM SCMB DP DPB DN DNB input_unit

* Ci1, 4 pF a side as eight copies of the 0.5 pF sampling unit so that
* Cs1/Ci1 = 0.5 tracks; top plate on the summing node
xcip1 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip2 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip3 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip4 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip5 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip6 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip7 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcip8 SUMP OUTP cap_cmim w=18.2u l=18.2u m=1
xcin1 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin2 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin3 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin4 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin5 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin6 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin7 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1
xcin8 SUMN OUTN cap_cmim w=18.2u l=18.2u m=1

* amplifier, outputs crossed into the integrator's sense
xota VDDA VSSA SUMP SUMN OUTN OUTP VCM IBN CMX CMX P1 P1B P2 P2B ota1

* summing-node and output routing, estimated
cwsump SUMP VSSA 40f
cwsumn SUMN VSSA 40f
cwoutp OUTP VSSA 30f
cwoutn OUTN VSSA 30f
.ends integrator1
