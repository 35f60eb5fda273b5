* ota1 noise bench circuit: closed loop in the integration phase and an open-loop copy

.param vsum=0.85
.param vcm=0.6

Vdd vdd_pin 0 {vdd}
Rdd vdd_pin vdda 1
Vcm vcm_pin 0 {vcm}
Rcm vcm_pin vcm 100
Ccm vcm 0 10p
Ibn vdda ibn 5u
Rbn vdda ibn 10meg
Cbn ibn 0 2p

Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0

.nodeset v(cmg)=0.3 v(ibn)=0.3 v(outp)=0.6 v(outn)=0.6 v(sump)={vsum} v(sumn)={vsum}
.nodeset v(xdut.fp)=0.65 v(xdut.fn)=0.65 v(xdut.pg)=0.6

Xdut vdda 0 inp inn outp outn vcm ibn cmg cmg p1 p1b p2 p2b ota1

* integration-phase load without the switch resistors, so that only the
* OTA makes noise
Vref dac 0 0.6
Cs1p sump dac 2p
Cs1n sumn dac 2p
Cip outp sumn 4p
Cin outn sump 4p
Cpp sump 0 0.2p
Cpn sumn 0 0.2p
Cwp outp 0 0.35p
Cwn outn 0 0.35p

* noiseless DC paths (inductors), open at every analysed frequency
Vsum vsum_pin 0 {vsum}
Lsp vsum_pin sump 1e12
Lsn vsum_pin sumn 1e12
Bcm cms_dc 0 V = v(ibn) + (v(outp) + v(outn))/2 - v(vcm)
Lcm cms_dc cmg 1e12

* the noise input: a series source in one input, so inoise is the
* differential input-referred noise of the OTA
Vin inp sump dc 0 ac 1
Vshort inn sumn dc 0

* open-loop copy for the low-frequency densities: INN is AC ground through a
* large capacitor and a DC servo keeps the outputs balanced. The closed loop
* above cannot be used below a few hundred hertz because the floating
* summing nodes then follow the gate leakage of the pair.
Vdd2 vdd2_pin 0 {vdd}
Rdd2 vdd2_pin vdda2 1
Vcm2 vcm2_pin 0 {vcm}
Rcm2 vcm2_pin vcm2 100
Ccm2 vcm2 0 10p
Ibn2 vdda2 ibn2 5u
Rbn2 vdda2 ibn2 10meg
Cbn2 ibn2 0 2p
Vsum2 inp2_dc 0 {vsum}
Vin2 inp2 inp2_dc dc 0 ac 1
Bdiff inn2_dc 0 V = {vsum} + v(outp2) - v(outn2)
Ldiff inn2_dc inn2 1e12
Cdiff inn2 0 1
Bcm2 cms2_dc 0 V = v(ibn2) + (v(outp2) + v(outn2))/2 - v(vcm2)
Lcm2 cms2_dc cmg2 1e12
Cop2 outp2 0 2.2p
Con2 outn2 0 2.2p
.nodeset v(cmg2)=0.3 v(ibn2)=0.3 v(outp2)=0.6 v(outn2)=0.6 v(inn2)={vsum}
.nodeset v(xopen.fp)=0.65 v(xopen.fn)=0.65 v(xopen.pg)=0.6
Xopen vdda2 0 inp2 inn2 outp2 outn2 vcm2 ibn2 cmg2 cmg2 p1 p1b p2 p2b ota1

* corner temperature in kelvin, for kT/C
Btemp kelvin 0 V = temper + 273.15

