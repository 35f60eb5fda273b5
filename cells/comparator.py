from schematic import Schematic

s = Schematic("comparator")
s.ports("inout VDDA", "inout VSSA", "in INP", "in INN", "in RST", "out OUTP", "out OUTN", "in IBN")

s.group("bias and tail")
s.nmos("MB", "IBN", "IBN", "VSSA", "4u", "2u", 2, note="reference diode, same device as the tail")
s.nmos("MT", "TAIL", "IBN", "VSSA", "4u", "2u", 2, note="tail 5 uA")

s.group("input pair")
s.nmos("M1", "DP", "INP", "TAIL", "12u", "0.5u", 4,
       note="weak inversion for gm/I, 6 um2 a device for offset")
s.nmos("M2", "DN", "INN", "TAIL", "12u", "0.5u", 4)

s.group("PMOS mirrors into the latch")
s.pmos("MPD1", "DP", "DP", "VDDA", "2.5u", "1u", 5, note="5 fingers against 8, 1.6 x 2.5 uA gives 4 uA a latch side")
s.pmos("MPD2", "DN", "DN", "VDDA", "2.5u", "1u", 5)
s.pmos("MPO1", "OUTP", "DP", "VDDA", "4u", "1u", 8, note="L 1u keeps gm/I near 12, so the mirror adds little offset")
s.pmos("MPO2", "OUTN", "DN", "VDDA", "4u", "1u", 8)

s.group("latch and reset")
s.nmos("ML1", "OUTP", "OUTN", "VSSA", "2u", "0.5u", 2,
       note="about 14 fF a node with its load, C/gm 0.2 ns at typical")
s.nmos("ML2", "OUTN", "OUTP", "VSSA", "2u", "0.5u", 2)
s.nmos("MR1", "OUTP", "RST", "VSSA", "0.5u", "0.13u", 1, note="small to keep the latch nodes light")
s.nmos("MR2", "OUTN", "RST", "VSSA", "0.5u", "0.13u", 1)

s.group("wire loads")
s.wire_load("CwP", "OUTP", "3f", note="route to decision_logic")
s.wire_load("CwN", "OUTN", "3f")

s.write()
