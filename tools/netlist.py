#!/usr/bin/env python3
"""Netlist xschem leaf cells for ngspice.

Each device gets its junction areas from its fin count, every net local to the cell gets {cwire}
to vss, and resistors and capacitors must carry {rscale} and {cscale}.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIN_PITCH = 27e-9
SD_LENGTH = 34e-9
SUPPLIES = {"vdd", "vss", "0"}
DEVICE = re.compile(r"^(?P<name>[nNmM]\S*)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>[np]mos_lvt)\b(?P<rest>.*)$")


class NetlistError(Exception):
    pass


def junctions(nfin):
    area = nfin * FIN_PITCH * SD_LENGTH
    perimeter = nfin * FIN_PITCH + 2 * SD_LENGTH
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def xschem(schematic, folder):
    folder.mkdir(parents=True, exist_ok=True)
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschemrc"),
               "--tcl", "set undo_type memory", "-o", str(folder), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    out = folder / (schematic.stem + ".spice")
    if done.returncode != 0 or not out.exists():
        raise NetlistError(f"xschem failed on {schematic}: {done.stdout}{done.stderr}")
    return out.read_text()


def lines_of(text):
    joined = re.sub(r"\n\+", " ", text)
    return joined.split("\n")


def convert(name, text):
    body, ports, nets, out = [], None, {}, []
    for line in lines_of(text):
        stripped = line.strip()
        if not stripped:
            continue
        if re.match(r"^\*\*\s*\.subckt\s", stripped, re.I) or re.match(r"^\.subckt\s", stripped, re.I):
            words = re.sub(r"^\*\*\s*", "", stripped).split()
            ports = [w for w in words[2:] if "=" not in w]
            body.append(" ".join(words))
            continue
        if re.match(r"^\*\*\s*\.ends|^\.ends", stripped, re.I):
            continue
        if stripped.startswith("*") or stripped.lower() == ".end":
            continue
        if "IS MISSING" in stripped:
            raise NetlistError(f"{name}: a symbol is missing: {stripped}")
        first = stripped[0].upper()
        words = stripped.split()
        if first in "NM":
            match = DEVICE.match(stripped)
            if not match:
                raise NetlistError(f"{name}: unreadable device line: {stripped}")
            fins = re.search(r"\bnfin=(\d+)\b", match["rest"])
            if not fins:
                raise NetlistError(f"{name}: {match['name']} has no nfin")
            nodes = [match[k] for k in "dgsb"]
            stripped = f"{stripped} {junctions(int(fins[1]))}"
        elif first == "R":
            nodes = words[1:3]
            if "rscale" not in stripped:
                raise NetlistError(f"{name}: {words[0]} is not scaled by rscale")
        elif first == "C":
            nodes = words[1:3]
            if "cscale" not in stripped:
                raise NetlistError(f"{name}: {words[0]} is not scaled by cscale")
        elif first == "X":
            nodes = [w for w in words[1:-1] if "=" not in w]
            params = [i for i, w in enumerate(words) if "=" in w]
            if params:
                nodes = words[1:params[0] - 1]
        elif first == ".":
            out.append(stripped)
            continue
        else:
            raise NetlistError(f"{name}: element {words[0]} is not allowed in a leaf cell")
        for node in nodes:
            nets.setdefault(node, None)
        out.append(stripped)
    if ports is None:
        raise NetlistError(f"{name}: no .subckt line")
    if "vss" not in ports:
        raise NetlistError(f"{name}: vss is not a port")
    local = [net for net in nets if net not in ports and net.lower() not in SUPPLIES]
    wires = [f"Cw_{re.sub(r'[^A-Za-z0-9_]', '_', net)} {net} vss {{cwire}}" for net in local]
    return "\n".join([f"* {name}: netlisted from cells/{name}.sch by tools/netlist.py", body[0], *out, *wires, f".ends {name}", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", default=str(ROOT / "build" / "cells"))
    args = parser.parse_args()
    folder = Path(args.out)
    names = args.cells or sorted(p.stem for p in (ROOT / "cells").glob("*.sch"))
    if not names:
        print("no schematics in cells/", file=sys.stderr)
        return 1
    for name in names:
        raw = xschem(ROOT / "cells" / f"{name}.sch", folder / "raw")
        (folder / f"{name}.spice").write_text(convert(name, raw))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
