#!/usr/bin/env python3
# ----------------------------------------------------------------------
# runspice.py  Run one design deck at one corner
# ----------------------------------------------------------------------
# Design runs that no sign-off row reads (review runs, make targets) go
# through here. The corners come from the locked limits, the models from
# the kit, and every .include is inlined so the run folder stands alone.
# With --extracted, or MESTAU_EXTRACTED=1 in the environment, the
# schematic ttd_core is replaced by the netlist extracted from the drawn
# core, as in sign-off. $ROOT in a deck stands for the project's folder,
# as sign-off has it.

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mestau.limits.toml"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
ROOT_WORD = re.compile(r"\$ROOT\b|\$\{ROOT\}")
CORE = ROOT / "circuit" / "ttd_core.sp"
CORE_GDS = ROOT / "build" / "gds" / "ttd_core.gds"
CORE_EXTRACTED = ROOT / "build" / "extracted" / "ttd_core.spice"

# kit corner names for process, resistor and capacitor settings
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE = {None: "typ", "wcs": "wcs", "bcs": "bcs"}


# crossings of the specification's ranges, run outside sign-off
CROSSINGS = {
    "slow_hot":         {"name": "slow_hot",         "process": "ss", "vdd": 1.08, "temp": 85,
                         "res": "wcs", "cap": "wcs"},
    "slow_cold_high":   {"name": "slow_cold_high",   "process": "ss", "vdd": 1.32, "temp": -40,
                         "res": "wcs", "cap": "wcs"},
    "fast_hot_low":     {"name": "fast_hot_low",     "process": "ff", "vdd": 1.08, "temp": 85,
                         "res": "bcs", "cap": "bcs"},
    "fast_cold":        {"name": "fast_cold",        "process": "ff", "vdd": 1.08, "temp": -40,
                         "res": "bcs", "cap": "bcs"},
    "slow_passive_bcs": {"name": "slow_passive_bcs", "process": "ss", "vdd": 1.08, "temp": -40,
                         "res": "bcs", "cap": "bcs"},
    "fast_passive_wcs": {"name": "fast_passive_wcs", "process": "ff", "vdd": 1.32, "temp": 85,
                         "res": "wcs", "cap": "wcs"},
}

# passives against transistors at the other ends of supply and temperature,
# where the test ring is recorded
PASSIVE_CROSSINGS = {
    "slow_passive_bcs_hot":      {"name": "slow_passive_bcs_hot",      "process": "ss", "vdd": 1.08,
                                  "temp": 85, "res": "bcs", "cap": "bcs"},
    "slow_passive_bcs_high":     {"name": "slow_passive_bcs_high",     "process": "ss", "vdd": 1.32,
                                  "temp": -40, "res": "bcs", "cap": "bcs"},
    "slow_passive_bcs_hot_high": {"name": "slow_passive_bcs_hot_high", "process": "ss", "vdd": 1.32,
                                  "temp": 85, "res": "bcs", "cap": "bcs"},
    "fast_passive_wcs_low":      {"name": "fast_passive_wcs_low",      "process": "ff", "vdd": 1.08,
                                  "temp": 85, "res": "wcs", "cap": "wcs"},
    "fast_passive_wcs_cold":     {"name": "fast_passive_wcs_cold",     "process": "ff", "vdd": 1.32,
                                  "temp": -40, "res": "wcs", "cap": "wcs"},
    "fast_passive_wcs_cold_low": {"name": "fast_passive_wcs_cold_low", "process": "ff", "vdd": 1.08,
                                  "temp": -40, "res": "wcs", "cap": "wcs"},
}


# ends of the supply and temperature ranges that neither the sign-off
# corners nor the crossings hold
RANGE_ENDS = {
    "tt_cold_low":      {"name": "tt_cold_low",      "process": "tt", "vdd": 1.08, "temp": -40},
    "tt_cold_high":     {"name": "tt_cold_high",     "process": "tt", "vdd": 1.32, "temp": -40},
    "tt_hot_low":       {"name": "tt_hot_low",       "process": "tt", "vdd": 1.08, "temp": 85},
    "tt_hot_high":      {"name": "tt_hot_high",      "process": "tt", "vdd": 1.32, "temp": 85},
    "slow_hot_high":    {"name": "slow_hot_high",    "process": "ss", "vdd": 1.32, "temp": 85,
                         "res": "wcs", "cap": "wcs"},
    "fast_cold_high":   {"name": "fast_cold_high",   "process": "ff", "vdd": 1.32, "temp": -40,
                         "res": "bcs", "cap": "bcs"},
}

# any other point, written PROCESS[-PASSIVES]@VDD@TEMP, such as ss-wcs@1.26@-10
POINT = re.compile(r"^(tt|ss|ff|sf|fs)(?:-(typ|wcs|bcs))?@([0-9]*\.?[0-9]+)@(-?[0-9]*\.?[0-9]+)$")


def corners():
    with open(LIMITS, "rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    return table | CROSSINGS | PASSIVE_CROSSINGS | RANGE_ENDS


def corner_of(name):
    """A named corner, crossing or range end, or a point written PROCESS[-PASSIVES]@VDD@TEMP."""
    table = corners()
    if name in table:
        return table[name]
    match = POINT.match(name)
    if not match:
        raise SystemExit(f"runspice: unknown corner {name}; known: {', '.join(table)}, "
                         "or PROCESS[-PASSIVES]@VDD@TEMP")
    process, passives, vdd, temp = match.groups()
    corner = {"name": name, "process": process, "vdd": float(vdd), "temp": float(temp)}
    if passives and passives != "typ":
        corner |= {"res": passives, "cap": passives}
    return corner


def header(corner, kit, seed=None):
    """Model header of a corner, with the kit's mismatch models under seed when given."""
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f"* {corner['name']}" + ("" if seed is None else f" mismatch seed {seed}"),
        f".lib {models / 'cornerMOSlv.lib'} {MOS[corner['process']]}{mismatch}",
        f".lib {models / 'cornerRES.lib'} res_{PASSIVE[corner.get('res')]}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{PASSIVE[corner.get('cap')]}{mismatch}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder, kit):
    osdi = Path(kit) / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\n"
        + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "r3_cmc.osdi")))


def extracted_core():
    """Path of the extracted core, refused when missing or older than its GDS."""
    if not CORE_EXTRACTED.is_file():
        raise SystemExit(f"runspice: {CORE_EXTRACTED} is missing; run make extract")
    if not CORE_GDS.is_file():
        raise SystemExit(f"runspice: {CORE_GDS} is missing; run make extract")
    if CORE_EXTRACTED.stat().st_mtime < CORE_GDS.stat().st_mtime:
        raise SystemExit(f"runspice: {CORE_EXTRACTED} is older than {CORE_GDS}; run make extract")
    return CORE_EXTRACTED


def core_lines(extracted):
    """The schematic core's includes, then the extracted core in place of its subcircuit."""
    lines = [line for line in CORE.read_text().splitlines() if INCLUDE.match(line)]
    return lines + [f"* extracted core {extracted}"] + extracted.read_text().splitlines()


def inline(path, seen=None, extracted=None):
    """The deck's text with every .include replaced by the file itself, once."""
    seen = set() if seen is None else seen
    out = []
    if extracted and path.resolve() == CORE:
        text = core_lines(extracted)
    else:
        text = path.read_text().splitlines()
    for line in text:
        line = ROOT_WORD.sub(str(ROOT), line)
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        target = (path.parent / match.group(1)).resolve()
        if not target.is_file():
            raise SystemExit(f"runspice: {path}: missing include {match.group(1)}")
        if target not in seen:
            seen.add(target)
            out.append(f"* from {target}")
            out.append(inline(target, seen, extracted))
    return "\n".join(out)


def command_environment(folder, corner_name, seed=None):
    """Header, netlist and environment for a command bench run outside sign-off.

    The netlist holds the extracted core, which wins over the schematic
    one because ngspice keeps the first definition of a subcircuit. A
    seed gives the kit's mismatch models, and the run is marked as a
    sample as sign-off marks its own.
    """
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    corner = corner_of(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.sp"
    header_path.write_text(header(corner, kit, seed))
    write_spiceinit(folder, kit)
    netlist = folder / "netlist.sp"
    netlist.write_text(f".include {extracted_core()}\n")
    environment = {"SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(folder), "SPICE_USERINIT_DIR": str(folder)}
    if seed is not None:
        environment["SIGNOFF_SEED"] = str(seed)
    return environment


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path, nargs="?")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--folder", type=Path, help="run folder (default build/runs/DECK-CORNER)")
    parser.add_argument("--header", type=Path, help="write the corner's model header here and stop")
    parser.add_argument("--extracted", action="store_true",
                        default=os.environ.get("MESTAU_EXTRACTED", "") not in ("", "0"),
                        help="simulate the extracted core (also MESTAU_EXTRACTED=1)")
    arguments = parser.parse_args()

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    corner = corner_of(arguments.corner)
    if arguments.header:
        arguments.header.parent.mkdir(parents=True, exist_ok=True)
        arguments.header.write_text(header(corner, kit))
        write_spiceinit(arguments.header.parent, kit)
        return
    deck = arguments.deck.resolve()
    folder = arguments.folder or ROOT / "build" / "runs" / f"{deck.stem}-{arguments.corner}"
    folder.mkdir(parents=True, exist_ok=True)

    extracted = extracted_core() if arguments.extracted else None
    body = inline(deck, extracted=extracted).splitlines()
    params = [f".param {item}" for item in arguments.param]
    text = "\n".join([body[0], header(corner, kit), *body[1:]])
    if params:
        text = text.replace("\n.control", "\n" + "\n".join(params) + "\n.control", 1)
    (folder / "run.sp").write_text(text + "\n")
    write_spiceinit(folder, kit)

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(result.stdout)
    failed = result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.MULTILINE)
    if failed:
        sys.stderr.write(result.stdout[-3000:])
        raise SystemExit(f"runspice: ngspice failed in {folder}")
    print(f"# run folder {folder}, {'extracted' if extracted else 'schematic'} core")
    for line in result.stdout.splitlines():
        if re.match(r"^[A-Za-z_][\w.]* *= *[-+0-9.eE]+\s*$", line):
            print(line.strip())


if __name__ == "__main__":
    main()
