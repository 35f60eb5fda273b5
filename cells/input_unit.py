from schematic import Schematic

s = Schematic("input_unit")
s.text("One of the four equal units of Cs1", -400, -530)
s.ports("inout VDDA", "inout VSSA", "in VINP", "in VINN", "in VCM", "in VREFP", "in VREFN", "in VCMI",
        "inout SUMP", "inout SUMN", "in P1", "in P1B", "in P2", "in P2B", "in SIN", "in SINB",
        "in SCM", "in SCMB", "in SP", "in SPB", "in SN", "in SNB")

s.group("sampling capacitors")
s.cmim("CP", "TOPP", "BOTP", "18.2e-6", "18.2e-6",
       note="c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces SUMP")
s.cmim("CN", "TOPN", "BOTN", "18.2e-6", "18.2e-6")

s.group("top-plate switches")
s.gate("T1P", "TOPP", "VCMI", "P1", "P1B", "2u", "4u", "0.13u", 1, 2,
       note="near 0.85 V only the PMOS conducts at ss -20 C 1.08 V")
s.gate("T2P", "TOPP", "SUMP", "P2", "P2B", "2u", "4u", "0.13u", 1, 2,
       note="PMOS 4u/0.13u carries about 80 uA at 0.14 V, 30 uA needed")
s.gate("T1N", "TOPN", "VCMI", "P1", "P1B", "2u", "4u", "0.13u", 1, 2)
s.gate("T2N", "TOPN", "SUMN", "P2", "P2B", "2u", "4u", "0.13u", 1, 2)

s.group("input and common-mode switches")
s.gate("IP", "BOTP", "VINP", "SIN", "SINB", "2u", "4u", "0.35u",
       note="mid-rail, L 0.35u for a Vt about 0.15 V below that at 0.13u")
s.gate("HP", "BOTP", "VCM", "SCM", "SCMB", "2u", "4u", "0.35u",
       note="2u/4u keeps Ron under 8k from 0 to VDDA at ss -20 C")
s.gate("IN", "BOTN", "VINN", "SIN", "SINB", "2u", "4u", "0.35u")
s.gate("HN", "BOTN", "VCM", "SCM", "SCMB", "2u", "4u", "0.35u")

s.group("reference switches")
s.gate("SPP", "BOTP", "VREFP", "SP", "SPB", "2u", "4u", "0.13u", 1, 2,
       note="VREFP gate, PMOS 4u passes 79 uA with 0.14 V across at ss -20 C")
s.gate("SNP", "BOTP", "VREFN", "SN", "SNB", "4u", "2u", "0.13u", 2, 1,
       note="VREFN gate, NMOS 4u passes 67 uA with 0.14 V across at ss -20 C")
s.gate("SPN", "BOTN", "VREFN", "SP", "SPB", "4u", "2u", "0.13u", 2, 1)
s.gate("SNN", "BOTN", "VREFP", "SN", "SNB", "2u", "4u", "0.13u", 1, 2)

s.group("wire loads")
s.wire_load("Cw1P", "TOPP", "2f")
s.wire_load("Cw2P", "BOTP", "3f")
s.wire_load("Cw3P", "SUMP", "3f")
s.wire_load("Cw1N", "TOPN", "2f")
s.wire_load("Cw2N", "BOTN", "3f")
s.wire_load("Cw3N", "SUMN", "3f")

s.write()
