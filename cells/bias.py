from schematic import Schematic

s = Schematic("bias")
s.ports("inout VDDA", "inout VSSA", "in IBIAS", "out IB_OTA1", "out IB_OTA2", "out IB_CMP")

s.group("input diode, cascoded")
s.nmos("MNCIN", "IBIAS", "IBIAS", "NX", "20u", "1u", 5,
       note="cascode holds NY at NX, else the 1 uA leg runs 5 to 19 % high")
s.nmos("MNIN", "NX", "NX", "VSSA", "10u", "4u", 5, note="five fingers against one, so the PMOS diode runs at 1 uA")
s.nmos("MNCREF", "PREF", "IBIAS", "NY", "4u", "1u", 1)
s.nmos("MNREF", "NY", "NX", "VSSA", "2u", "4u", 1)

s.group("PMOS bank, 5 uA an output")
s.pmos("MPREF", "PREF", "PREF", "VDDA", "2u", "4u", 1, note="L 4u for output resistance and matching")
s.pmos("MPOTA1", "IB_OTA1", "PREF", "VDDA", "10u", "4u", 5, note="outputs at 0.25 to 0.6 V leave 0.45 V for the PMOS")
s.pmos("MPOTA2", "IB_OTA2", "PREF", "VDDA", "10u", "4u", 5)
s.pmos("MPCMP", "IB_CMP", "PREF", "VDDA", "10u", "4u", 5)

s.write()
