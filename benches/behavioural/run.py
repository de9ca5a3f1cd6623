#!/usr/bin/env python3
"""The lane on behavioural stand-ins at the typical corner, with chosen blocks swapped for their transistors.

Never part of CI or of sign-off: it checks the lane's own arithmetic and wiring before the transistors.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEAVES = ["term", "ctle", "mixer", "bbamp", "combiner", "cmp", "vrefgen", "vco", "idac", "clkbuf", "pi", "slatch", "rlatch",
          "dlatch", "cml2cmos", "demux15", "bias", "lsh"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistor", nargs="*", default=[], choices=LEAVES, help="blocks taken from circuits/")
    parser.add_argument("--folder", default=str(ROOT / "build" / "behavioural"))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for leaf in LEAVES:
        source = ROOT / "circuits" / f"{leaf}.sp" if leaf in arguments.transistor else ROOT / "benches" / "behavioural" / f"{leaf}.sp"
        cells.append(source.read_text())
    (folder / "cells.spice").write_text("\n".join(cells))
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": "dio_tt"}
    header = [f".lib {MODELS}/models/corner{name}.lib {section}" for name, section in sections.items()]
    header += [".temp 27", ".param vdd=1.2", ".param vcc=2.5"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    init = [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *init]) + "\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5",
                       SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    print(f"behavioural lane; transistor blocks: {', '.join(arguments.transistor) or 'none'}")
    sys.exit(subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py")], env=environment).returncode)


if __name__ == "__main__":
    main()
