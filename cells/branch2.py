from schematic import Schematic

s = Schematic("branch2")
s.text("Cs2 of the second integrator", -400, -530)
s.ports("inout VDDA", "inout VSSA", "in INP", "in INN", "in VREFP", "in VREFN", "in VCMI",
        "inout SUMP", "inout SUMN", "in P1", "in P1B", "in P2", "in P2B", "in P1D", "in P1DB",
        "in SP", "in SPB", "in SN", "in SNB")

s.group("sampling capacitors")
s.cmim("CP", "TOPP", "BOTP", "12.86e-6", "12.86e-6",
       note="c0 is TopMetal1 (PLUS), far less substrate parasitic than Metal5, so it faces SUMP")
s.cmim("CN", "TOPN", "BOTN", "12.86e-6", "12.86e-6")

s.group("top-plate switches")
s.gate("T1P", "TOPP", "VCMI", "P1", "P1B", "1u", "2u", "0.13u",
       note="PMOS 2u/0.13u carries about 40 uA with 0.14 V across at 0.85 V, ss -20 C")
s.gate("T2P", "TOPP", "SUMP", "P2", "P2B", "1u", "2u", "0.13u")
s.gate("T1N", "TOPN", "VCMI", "P1", "P1B", "1u", "2u", "0.13u")
s.gate("T2N", "TOPN", "SUMN", "P2", "P2B", "1u", "2u", "0.13u")

s.group("input switches")
s.gate("IP", "BOTP", "INP", "P1D", "P1DB", "1u", "2u", "0.35u",
       note="L 0.35u passes 0.2 to 1.0 V, Ron under 16k gives 4 ns with 0.25 pF")
s.gate("IN", "BOTN", "INN", "P1D", "P1DB", "1u", "2u", "0.35u")

s.group("reference switches")
s.gate("SPP", "BOTP", "VREFP", "SP", "SPB", "1u", "2u", "0.13u",
       note="VREFP gate, PMOS 2u passes 40 uA with 0.14 V across at ss -20 C")
s.gate("SNP", "BOTP", "VREFN", "SN", "SNB", "3u", "1u", "0.13u",
       note="VREFN gate, NMOS 3u passes 56 uA with 0.14 V across at ss -20 C")
s.gate("SPN", "BOTN", "VREFN", "SP", "SPB", "3u", "1u", "0.13u")
s.gate("SNN", "BOTN", "VREFP", "SN", "SNB", "1u", "2u", "0.13u")

s.group("wire loads")
s.wire_load("Cw1P", "TOPP", "2f")
s.wire_load("Cw2P", "BOTP", "2f")
s.wire_load("Cw3P", "SUMP", "3f")
s.wire_load("Cw1N", "TOPN", "2f")
s.wire_load("Cw2N", "BOTN", "2f")
s.wire_load("Cw3N", "SUMN", "3f")

s.write()
