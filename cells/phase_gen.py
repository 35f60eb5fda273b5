from schematic import Schematic

# delay loads, balanced between fast and slow
GAP_LOAD = ("2u", "2.7u")
LAG_LOAD = ("2u", "2.6u")

s = Schematic("phase_gen")
s.ports("inout VDDA", "inout VSSA", "in CLK", "out P1", "out P1B", "out P2", "out P2B",
        "out P1D", "out P1DB", "out P2D", "out P2DB")

s.group("clock input")
s.nmos("MNCLK", "CLKB", "CLK", "VSSA", "0.5u", "0.13u")
s.pmos("MPCLK", "CLKB", "CLK", "VDDA", "0.75u", "0.13u")

for side, other in (("1", "2"), ("2", "1")):
    enable = "CLKB" if side == "1" else "CLK"
    ready = f"READY{side}"
    s.group(f"P{side} enable, rises only after P{other}D has fallen")
    s.pmos(f"MPEN{side}", f"UP{side}", enable, "VDDA", "1u", "0.13u")
    s.pmos(f"MPGAP{side}", ready, f"P{other}D", f"UP{side}", "0.3u", "0.5u",
           note="starved pull-up sets the non-overlap, 2 ns or more at ff, -20 C, 1.32 V")
    s.nmos(f"MNEN{side}", ready, enable, "VSSA", "1u", "0.13u")
    s.nmos(f"MNGAP{side}", ready, f"P{other}D", "VSSA", "1u", "0.13u")
    s.pmos(f"MCGAP{side}", "VDDA", ready, "VDDA", GAP_LOAD[0], GAP_LOAD[1],
           note="MOS load tracks the starved device over the corners better than cap_cmim")

    s.group(f"P{side} and P{side}B drivers")
    s.nmos(f"MNSH{side}", f"OFF{side}", ready, "VSSA", "1u", "0.13u")
    s.pmos(f"MPSH{side}", f"OFF{side}", ready, "VDDA", "1.5u", "0.13u")
    s.nmos(f"MNON{side}", f"ON{side}", f"OFF{side}", "VSSA", "1u", "0.13u")
    s.pmos(f"MPON{side}", f"ON{side}", f"OFF{side}", "VDDA", "1.5u", "0.13u")
    s.nmos(f"MNDRV{side}", f"P{side}", f"OFF{side}", "VSSA", "6u", "0.13u", 6,
           note="about 0.45 pF of top-plate and CMFB gates in under 1 ns")
    s.pmos(f"MPDRV{side}", f"P{side}", f"OFF{side}", "VDDA", "9u", "0.13u", 6)
    s.nmos(f"MNDRVB{side}", f"P{side}B", f"ON{side}", "VSSA", "6u", "0.13u", 6)
    s.pmos(f"MPDRVB{side}", f"P{side}B", f"ON{side}", "VDDA", "9u", "0.13u", 6)

    s.group(f"P{side}D lag, falls 2 to 5 ns after P{side}")
    s.nmos(f"MNLAG{side}", f"LATE{side}", f"ON{side}", "VSSA", "1u", "0.13u")
    s.pmos(f"MPLAG{side}", f"LATE{side}", f"ON{side}", "VDDA", "0.3u", "0.5u",
           note="starved pull-up, so only the falling edge of the delayed phase lags")
    s.pmos(f"MCLAG{side}", "VDDA", f"LATE{side}", "VDDA", LAG_LOAD[0], LAG_LOAD[1])
    s.nmos(f"MNSHD{side}", f"LATEB{side}", f"LATE{side}", "VSSA", "0.5u", "0.13u")
    s.pmos(f"MPSHD{side}", f"LATEB{side}", f"LATE{side}", "VDDA", "0.75u", "0.13u")
    s.nmos(f"MNOND{side}", f"LATEC{side}", f"LATEB{side}", "VSSA", "0.5u", "0.13u")
    s.pmos(f"MPOND{side}", f"LATEC{side}", f"LATEB{side}", "VDDA", "0.75u", "0.13u")
    s.nmos(f"MNDRVD{side}", f"P{side}D", f"LATEC{side}", "VSSA", "3u", "0.13u", 3,
           note="P1D is driven one stage after P1DB, so the other side waits for the later edge")
    s.pmos(f"MPDRVD{side}", f"P{side}D", f"LATEC{side}", "VDDA", "4.5u", "0.13u", 3)
    s.nmos(f"MNDRVDB{side}", f"P{side}DB", f"LATEB{side}", "VSSA", "3u", "0.13u", 3)
    s.pmos(f"MPDRVDB{side}", f"P{side}DB", f"LATEB{side}", "VDDA", "4.5u", "0.13u", 3)

s.group("estimated wire loads")
s.load_internal_nets("2f")

s.write()
