from schematic import Schematic

s = Schematic("decision_logic")
s.ports("inout VDDA", "inout VSSA", "in OUTP", "in OUTN", "in P1", "in P2", "in P1D", "in P2D", "in HOLD", "in UNIT",
        "out BIT", "out DOUT",
        "out SIN", "out SINB", "out SCM", "out SCMB", "out DP", "out DPB", "out DN", "out DNB",
        "out SIN0", "out SIN0B", "out SCM0", "out SCM0B", "out SP0", "out SP0B", "out SN0", "out SN0B")


def inverter(name, out, a, wn, wp, ng=1, note=""):
    s.nmos(f"MN{name}", out, a, "VSSA", wn, "0.13u", ng, note=note)
    s.pmos(f"MP{name}", out, a, "VDDA", wp, "0.13u", ng)


def nand(name, out, inputs, wn, wp, ng=1, note=""):
    """Inputs listed from the output down the NMOS stack."""
    node = out
    for index, a in enumerate(inputs):
        below = "VSSA" if index == len(inputs) - 1 else f"{name}_{index + 1}"
        s.nmos(f"MN{name}{index + 1}", node, a, below, wn, "0.13u", ng, note=note if index == 0 else "")
        node = below
    for index, a in enumerate(inputs):
        s.pmos(f"MP{name}{index + 1}", out, a, "VDDA", wp, "0.13u", ng)


def latch(name, d, q, qb, on, onb):
    """Transmission gate into an inverter, with a clocked inverter holding q while on is low."""
    s.gate(f"{name}IN", d, q, on, onb, "0.5u", "0.75u", "0.13u")
    inverter(f"{name}Q", qb, q, "0.5u", "0.75u")
    s.pmos(f"MP{name}K1", f"{name}_P", qb, "VDDA", "0.3u", "0.13u")
    s.pmos(f"MP{name}K2", q, on, f"{name}_P", "0.3u", "0.13u")
    s.nmos(f"MN{name}K2", q, onb, f"{name}_N", "0.3u", "0.13u")
    s.nmos(f"MN{name}K1", f"{name}_N", qb, "VSSA", "0.3u", "0.13u")


s.group("threshold inverters")
s.pmos("MPTHP", "SETB", "OUTP", "VDDA", "2u", "0.13u",
       note="trip point above the 0.30 to 0.39 V that both latch outputs reach before they split")
s.nmos("MNTHP", "SETB", "OUTP", "VSSA", "0.3u", "0.13u", note="narrow minimum-L NMOS has the higher Vt")
s.pmos("MPTHN", "RSTB", "OUTN", "VDDA", "2u", "0.13u")
s.nmos("MNTHN", "RSTB", "OUTN", "VSSA", "0.3u", "0.13u")

s.group("SR latch, BIT high when OUTP wins")
nand("SET", "BIT", ["BITB", "SETB"], "1u", "1u")
nand("RST", "BITB", ["BIT", "RSTB"], "1u", "1u")

s.group("DOUT flip-flop, taken as P1 falls")
inverter("CK", "P1N", "P1", "0.5u", "0.75u")
latch("MA", "BIT", "MASTER", "MASTERB", "P1", "P1N")
latch("SL", "MASTERB", "SLAVE", "SLAVEB", "P1N", "P1")
inverter("DOUT", "DOUT", "SLAVE", "3u", "4.5u", 3, note="1 pF off the block")

s.group("test selects, transparent while P2 is high")
inverter("P2N", "P2N", "P2", "0.5u", "0.75u")
latch("HL", "HOLD", "HOLDL", "HOLDLB", "P2", "P2N")
latch("UL", "UNIT", "UNITL", "UNITLB", "P2", "P2N")

s.group("sample selects")
s.text("Each gate drives the complement and one inverter drives the select, 30 fF a switch gate", -40, 5 * 260 - 45)
nand("SIN", "SINB", ["P1D", "HOLDLB"], "3u", "2.5u", 2, note="180 fF of input switch gates")
inverter("SIN", "SIN", "SINB", "2u", "4u", 2)
nand("SCM", "SCMB", ["P1D", "HOLDL"], "3u", "2.5u", 2)
inverter("SCM", "SCM", "SCMB", "2u", "4u", 2)
nand("SIN0", "SIN0B", ["P1D", "HOLDLB", "UNITLB"], "3u", "2u", 2, note="120 fF on the unit 0 selects")
inverter("SIN0", "SIN0", "SIN0B", "1.5u", "3u", 2)
nand("SCM0", "SCM0B", ["P1D", "HOLDL", "UNITLB"], "3u", "2u", 2)
inverter("SCM0", "SCM0", "SCM0B", "1.5u", "3u", 2)

s.group("DAC selects")
nand("DP", "DPB", ["P2D", "BIT"], "6u", "7u", 4, note="480 fF of DAC switch gates")
inverter("DP", "DP", "DPB", "4u", "8u", 4)
nand("DN", "DNB", ["P2D", "BITB"], "6u", "7u", 4)
inverter("DN", "DN", "DNB", "4u", "8u", 4)
nand("SN0", "SN0B", ["P2D", "BITB"], "2u", "2u", 2)
inverter("SN0", "SN0", "SN0B", "1.5u", "3u", 2)

s.group("unit 0 to VREFP, in P2 by BIT or in P1 while unit 0 is tested")
s.nmos("MNSP01", "SP0B", "P2D", "SP0_1", "2u", "0.13u", 2, note="and-or-invert, P2D BIT or P1D UNITL")
s.nmos("MNSP02", "SP0_1", "BIT", "VSSA", "2u", "0.13u", 2)
s.nmos("MNSP03", "SP0B", "P1D", "SP0_2", "2u", "0.13u", 2)
s.nmos("MNSP04", "SP0_2", "UNITL", "VSSA", "2u", "0.13u", 2)
s.pmos("MPSP01", "SP0B", "P2D", "SP0_3", "4u", "0.13u", 2)
s.pmos("MPSP02", "SP0B", "BIT", "SP0_3", "4u", "0.13u", 2)
s.pmos("MPSP03", "SP0_3", "P1D", "VDDA", "4u", "0.13u", 2)
s.pmos("MPSP04", "SP0_3", "UNITL", "VDDA", "4u", "0.13u", 2)
inverter("SP0", "SP0", "SP0B", "1.5u", "3u", 2)

s.group("estimated wire loads")
for select in ("SIN", "SCM", "DP", "DN", "SIN0", "SCM0", "SP0", "SN0"):
    s.wire_load(f"Cw{select}", select, "5f")
    s.wire_load(f"Cw{select}B", f"{select}B", "5f")
s.wire_load("CwBIT", "BIT", "3f", note="to the four DAC select gates")
s.load_internal_nets("2f")

s.write()
