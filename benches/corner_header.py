#!/usr/bin/env python3
"""Write an ngspice header for one corner of the specification, for work outside `signoff`.

Usage: corner_header.py CORNER [SEED] > header.spice
       corner_header.py --block NAME...   (the netlist file of each block)

CORNER is one of the corner names of signoff/tiavo.limits.toml, or one of the crossings
that `make crossings` runs. The header loads the kit's combined sky130A models at that corner
(process, resistor and capacitor corner), sets the temperature and the parameter vdd. Under
`signoff` the benches read $SIGNOFF_HEADER instead; this file only serves block decks.
"""
import os
import sys

CORNERS = {
    # name: (process, rescap file stem, temp C, vdd V)
    "tt_025C_1v80": ("tt", "res_typical__cap_typical", 25, 1.80),
    "ss_125C_1v71": ("ss", "res_high__cap_high", 125, 1.71),
    "ff_n40C_1v89": ("ff", "res_low__cap_low", -40, 1.89),

    # crossings, run once outside CI (benches/crossings.sh)
    "ss_n40C_1v71": ("ss", "res_typical__cap_typical", -40, 1.71),
    "ff_125C_1v71": ("ff", "res_typical__cap_typical", 125, 1.71),
    "ss_025C_1v80_rclow": ("ss", "res_low__cap_low", 25, 1.80),
    "ff_025C_1v80_rchigh": ("ff", "res_high__cap_high", 25, 1.80),

    # skewed processes, where the PG's idle state was bistable (R31)
    "sf_n40C_1v89": ("sf", "res_typical__cap_typical", -40, 1.89),
    "fs_125C_1v71": ("fs", "res_typical__cap_typical", 125, 1.71),
}


# the drawn ring is simulated from its merged extraction, as signoff simulates it
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = {"ring": "build/layout/tiavo_ring_merged.spice"}


def block_file(block):
    """Netlist of one block: the extraction of a drawn block, else its schematic."""
    rel = DRAWN.get(block, f"spice/tiavo_{block}.sp")
    path = os.path.join(ROOT, rel)
    if not os.path.isfile(path):
        hint = " (make layout writes it)" if block in DRAWN else ""
        raise SystemExit(f"corner_header: no netlist for {block} at {path}{hint}")
    return path


def spiceinit(folder):
    """Put the project's ngspice settings in a hand run's folder. Under signoff (SIGNOFF_DIR
    set) its own init is read instead, so nothing is written."""
    if os.environ.get("SIGNOFF_DIR"):
        return
    with open(os.path.join(ROOT, "spice", "spiceinit")) as f:
        text = f.read()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(text)


def header(corner, seed=1):
    if corner not in CORNERS:
        raise SystemExit(f"corner_header: unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    proc, rescap, temp, vdd = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("corner_header: PDK_ROOT is not set")
    comb = f"{pdk}/sky130A/libs.tech/combined"
    if not os.path.isdir(comb):
        raise SystemExit(f"corner_header: no kit models at {comb}")
    lines = [f"* {corner} (block decks; signoff writes its own header)",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {comb}/continuous/parameters_fet_{proc}.spice"]
    res, cap = ("nom", "nom") if rescap.startswith("res_typical") else (
        rescap.split("__")[0][4:], rescap.split("__")[1][4:])
    lines += [f".include {comb}/continuous/parameters_res_{res}.spice",
              f".include {comb}/continuous/parameters_cap_{cap}.spice"]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {comb}/continuous/models_{m}.spice")
    lines += [f".include {comb}/corners/{proc}.spice",
              f".include {comb}/corners/{proc}/specialized_cells.spice",
              f".include {comb}/rescap/{rescap}.spice",
              f".include {comb}/rescap/{rescap}__lin.spice",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) > 2 and sys.argv[1] == "--block":
        for b in sys.argv[2:]:
            print(block_file(b))
        sys.exit(0)
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    sys.stdout.write(header(sys.argv[1], int(sys.argv[2]) if len(sys.argv) > 2 else 1))
