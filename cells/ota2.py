from schematic import Schematic

s = Schematic("ota2")
s.ports("inout VDDA", "inout VSSA", "in INP", "in INN", "out OUTP", "out OUTN",
        "in VCM", "in IBN", "inout CMS", "in CMG", "in P1", "in P1B", "in P2", "in P2B")

s.group("bias and tail")
s.nmos("MB", "IBN", "IBN", "VSSA", "10u", "2u", 2, note="IBN diode, 5 uA, same L as every NMOS mirror")
s.nmos("MT1", "TAIL", "IBN", "VSSA", "10u", "2u", 2, note="tail 5 uA")

s.group("input pair")
s.nmos("M1", "FP", "INP", "TAIL", "8u", "4u", 2, note="W/L 2 at L 4u, Vgs high enough for Vds at 0.85 V input")
s.nmos("M2", "FN", "INN", "TAIL", "8u", "4u", 2)

s.group("first-stage loads and common-mode sense")
s.pmos("M3", "FP", "XCM", "VDDA", "20u", "2u", 5, note="W/L 10 in weak inversion for headroom")
s.pmos("M4", "FN", "XCM", "VDDA", "20u", "2u", 5)
s.pmos("MX1", "FP", "FN", "VDDA", "0.35u", "2u", 1, note="cross-coupled at 1.75 % of the loads for gain")
s.pmos("MX2", "FN", "FP", "VDDA", "0.35u", "2u", 1)
s.pmos("MR1", "FP", "VSSA", "XCM", "0.3u", "40u", 1, note="triode, megohms")
s.pmos("MR2", "FN", "VSSA", "XCM", "0.3u", "40u", 1)
s.cmim("CX1", "FP", "XCM", "6u", "6u", note="common-mode sense at high frequency")
s.cmim("CX2", "FN", "XCM", "6u", "6u")

s.group("output stage")
s.pmos("M5", "OUTP", "FP", "VDDA", "14u", "0.5u", 4, note="about 6 uA")
s.pmos("M6", "OUTN", "FN", "VDDA", "14u", "0.5u", 4)
s.nmos("M7", "OUTP", "CMG", "VSSA", "10u", "2u", 2, note="sinks, gate is the CMFB node")
s.nmos("M8", "OUTN", "CMG", "VSSA", "10u", "2u", 2)

s.group("Miller compensation with nulling resistor")
s.pmos("MZ1", "FP", "VSSA", "ZP", "2u", "0.5u", 1, note="triode")
s.pmos("MZ2", "FN", "VSSA", "ZN", "2u", "0.5u", 1)
s.cmim("CC1", "ZP", "OUTP", "26u", "26u", note="1 pF, phase margin above 70 deg at every corner")
s.cmim("CC2", "ZN", "OUTN", "26u", "26u")

s.group("switched-capacitor common-mode feedback")
s.cmim("CS1", "OUTP", "CMS", "6u", "6u", note="sense")
s.cmim("CS2", "OUTN", "CMS", "6u", "6u")
s.cmim("CR1", "RPT", "RPB", "6u", "6u", note="refresh, charged to VCM and IBN in P2")
s.cmim("CR2", "RNT", "RNB", "6u", "6u")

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
s.wire_load("CwOUTP", "OUTP", "2f")
s.wire_load("CwOUTN", "OUTN", "2f")

s.write()
