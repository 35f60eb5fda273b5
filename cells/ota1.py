from schematic import Schematic

s = Schematic("ota1")
s.ports("inout VDDA", "inout VSSA", "in INP", "in INN", "out OUTP", "out OUTN",
        "in VCM", "in IBN", "inout CMS", "in CMG", "in P1", "in P1B", "in P2", "in P2B")

s.group("bias and tail")
s.nmos("MB", "IBN", "IBN", "VSSA", "10u", "2u", 2, note="IBN diode, 5 uA, same L as every NMOS mirror")
s.nmos("MT1", "TAIL", "IBN", "VSSA", "12u", "2u", 2, note="tail 2 x 12u, about 14 uA for gm1 near 130 uS")
s.nmos("MT2", "TAIL", "IBN", "VSSA", "12u", "2u", 2)

s.group("input pair")
s.nmos("M1", "FP", "INP", "TAIL", "20u", "5u", 5,
       note="100 um2 and L 5u for flicker, Vgs leaves the pair 0.19 V of Vds at slow")
s.nmos("M2", "FN", "INN", "TAIL", "20u", "5u", 5)

s.group("first-stage loads and common-mode sense")
s.pmos("M3", "FP", "XCM", "VDDA", "60u", "2u", 15,
       note="W/L 30 in weak inversion, low Vsg keeps FP near 0.68 V at 1.08 V")
s.pmos("M4", "FN", "XCM", "VDDA", "60u", "2u", 15)
s.pmos("MX1", "FP", "FN", "VDDA", "1.05u", "2u", 1,
       note="cross-coupled at 1.75 % of the loads, cancels part of the pair gds for gain")
s.pmos("MX2", "FN", "FP", "VDDA", "1.05u", "2u", 1)
s.pmos("MR1", "FP", "VSSA", "XCM", "0.3u", "40u", 1,
       note="triode, 1.7 to 7.6 Mohm over corners, holds XCM at the FP and FN mean at DC")
s.pmos("MR2", "FN", "VSSA", "XCM", "0.3u", "40u", 1)
s.cmim("CX1", "FP", "XCM", "10u", "10u", note="0.15 pF, common-mode sense at high frequency")
s.cmim("CX2", "FN", "XCM", "10u", "10u")

s.group("output stage")
s.pmos("M5", "OUTP", "FP", "VDDA", "56u", "0.5u", 14, note="W/L 112 at L 0.5u, about 19 uA with low Cgs on FP")
s.pmos("M6", "OUTN", "FN", "VDDA", "56u", "0.5u", 14)
s.nmos("M7", "OUTP", "CMG", "VSSA", "36u", "2u", 9, note="sinks 3.6 x the IBN diode, gate is the CMFB node")
s.nmos("M8", "OUTN", "CMG", "VSSA", "36u", "2u", 9)

s.group("Miller compensation with nulling resistor")
s.pmos("MZ1", "FP", "VSSA", "ZP", "3u", "0.5u", 1,
       note="triode, 3 to 16 kohm over corners, always above 1/gm5")
s.pmos("MZ2", "FN", "VSSA", "ZN", "3u", "0.5u", 1)
s.cmim("CC1", "ZP", "OUTP", "29.4u", "29.4u", note="1.3 pF for wc of 2pi 5.9 MHz at slow with beta 0.6")
s.cmim("CC2", "ZN", "OUTN", "29.4u", "29.4u")

s.group("switched-capacitor common-mode feedback")
s.cmim("CS1", "OUTP", "CMS", "8u", "8u", note="sense, 0.1 pF a side")
s.cmim("CS2", "OUTN", "CMS", "8u", "8u")
s.cmim("CR1", "RPT", "RPB", "8u", "8u", note="refresh, 0.1 pF charged to VCM and IBN in P2")
s.cmim("CR2", "RNT", "RNB", "8u", "8u")

s.group("CMFB switches")
s.gate("1", "RPT", "OUTP", "P1", "P1B", "0.5u", "1u", "0.13u", pmos_drain="a",
       note="minimum gates for small charge injection")
s.gate("2", "RPB", "CMS", "P1", "P1B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("3", "RNT", "OUTN", "P1", "P1B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("4", "RNB", "CMS", "P1", "P1B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("5", "RPT", "VCM", "P2", "P2B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("6", "RPB", "IBN", "P2", "P2B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("7", "RNT", "VCM", "P2", "P2B", "0.5u", "1u", "0.13u", pmos_drain="a")
s.gate("8", "RNB", "IBN", "P2", "P2B", "0.5u", "1u", "0.13u", pmos_drain="a")

s.group("wire loads")
s.wire_load("CwFP", "FP", "5f")
s.wire_load("CwFN", "FN", "5f")
s.wire_load("CwOUTP", "OUTP", "5f")
s.wire_load("CwOUTN", "OUTN", "5f")

s.write()
