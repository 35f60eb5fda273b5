"""The .spiceinit of a command bench's own ngspice runs."""

import glob
import os


def write_spiceinit(folder):
    """One thread and the kit's compiled device models, read by ngspice from its working folder."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = sorted(glob.glob(os.path.join(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise RuntimeError(f"no compiled device models under {pdk}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
