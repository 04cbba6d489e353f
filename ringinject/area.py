"""Area estimate of the analog core"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ASAP7 pitches, in micrometres
FIN_PITCH = 0.027
GATE_PITCH = 0.054

# Estimates before layout. A FinFET takes its fins plus one fin of isolation on each side, over
# two gate pitches (its gate and a shared contact). Capacitors are metal fingers on M1 to M5 at
# 2 fF/um2, because the kit has no capacitor device. Resistors are gate-poly strips of one gate
# pitch at 500 ohm a square, on a two-pitch track, because the kit has no resistor device. Device
# area is then divided by an assumed fill of 0.5, which leaves room for routing, wells and guard
# rings.
CAP_DENSITY_F_PER_UM2 = 2e-15
POLY_OHM_PER_SQUARE = 500.0
DEVICE_FILL = 0.5

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "a": 1e-18}
VALUE = re.compile(r"\{?\s*([0-9]*\.?[0-9]+(?:e[-+]?\d+)?)\s*(meg|[afpnumkg])?", re.I)


class AreaError(Exception):
    pass


@dataclass
class Totals:
    fins: int = 0
    devices: int = 0
    farads: float = 0.0
    ohms: float = 0.0
    kit_um2: float = 0.0
    kit_cells: dict = field(default_factory=dict)

    def add(self, other):
        self.fins += other.fins
        self.devices += other.devices
        self.farads += other.farads
        self.ohms += other.ohms
        self.kit_um2 += other.kit_um2
        for name, count in other.kit_cells.items():
            self.kit_cells[name] = self.kit_cells.get(name, 0) + count

    def device_um2(self):
        return self.fins * FIN_PITCH * 2 * GATE_PITCH + self.devices * 2 * FIN_PITCH * 2 * GATE_PITCH

    def capacitor_um2(self):
        return self.farads / CAP_DENSITY_F_PER_UM2

    def resistor_um2(self):
        return self.ohms / POLY_OHM_PER_SQUARE * GATE_PITCH * 2 * GATE_PITCH

    def drawn_um2(self):
        return (self.device_um2() + self.capacitor_um2() + self.resistor_um2()) / DEVICE_FILL

    def total_um2(self):
        return self.drawn_um2() + self.kit_um2


def value(text, where):
    """Nominal value of an element, without its corner scale"""
    match = VALUE.match(text)
    if match is None:
        raise AreaError(f"{where}: no value in {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with their + continuations joined and comments dropped"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Element lines of every .subckt in the files, by name"""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise AreaError(f"{path}: .subckt without a name")
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                subcircuits[current].append(line)
    return subcircuits


def read_kit_sizes(lef_paths):
    """Cell area in um2 from the SIZE line of each LEF macro"""
    sizes = {}
    for path in lef_paths:
        for match in re.finditer(r"MACRO\s+(\S+)(.*?)END\s+\1", Path(path).read_text(), re.S):
            size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(2))
            if size:
                sizes[match.group(1)] = float(size.group(1)) * float(size.group(2))
    return sizes


def parameter(words, name, where):
    for word in words:
        key, _, text = word.partition("=")
        if key.lower() == name:
            return text
    raise AreaError(f"{where}: no {name}=")


def count(name, subcircuits, kit_sizes, cache=None, stack=()):
    """Totals of one subcircuit, its instances included"""
    cache = {} if cache is None else cache
    if name in cache:
        return cache[name]
    if name in stack:
        raise AreaError(f"{name} instantiates itself")
    if name not in subcircuits:
        raise AreaError(f"no subcircuit {name}")
    totals = Totals()
    for line in subcircuits[name]:
        words = line.split()
        element = words[0]
        where = f"{name}: {element}"
        kind = element[0].upper()
        if kind in "CR" and element[1:2].lower() == "w":
            continue
        if kind == "N":
            totals.fins += int(parameter(words, "nfin", where))
            totals.devices += 1
        elif kind == "C":
            totals.farads += value(" ".join(words[3:]), where)
        elif kind == "R":
            totals.ohms += value(" ".join(words[3:]), where)
        elif kind == "X":
            pins = [word for word in words[1:] if "=" not in word]
            if not pins:
                raise AreaError(f"{where}: no subcircuit named")
            child = pins[-1]
            if child in kit_sizes:
                totals.kit_um2 += kit_sizes[child]
                totals.kit_cells[child] = totals.kit_cells.get(child, 0) + 1
            else:
                totals.add(count(child, subcircuits, kit_sizes, cache, stack + (name,)))
        elif kind in "V":
            continue
        else:
            raise AreaError(f"{where}: element kind {kind} is not counted")
    cache[name] = totals
    return totals


def blocks(top, subcircuits, kit_sizes, skip=()):
    """Totals of each instance of the top cell, keyed by instance name"""
    if top not in subcircuits:
        raise AreaError(f"no subcircuit {top}")
    cache, result = {}, {}
    for line in subcircuits[top]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        pins = [word for word in words[1:] if "=" not in word]
        child = pins[-1]
        if child in skip:
            continue
        if child in kit_sizes:
            totals = Totals(kit_um2=kit_sizes[child], kit_cells={child: 1})
        else:
            totals = count(child, subcircuits, kit_sizes, cache)
        result.setdefault(child, Totals()).add(totals)
    if not result:
        raise AreaError(f"{top} holds no instance")
    return result


def core_netlists(root=ROOT):
    files = sorted((root / "build" / "netlists").glob("*.spice"))
    if not files:
        raise AreaError("no leaf-cell netlists in build/netlists: run make netlists")
    return files + sorted((root / "spice").glob("*.sp"))


def kit_lefs():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise AreaError("FLOW_HOME is not set, so the kit cells' LEF cannot be read")
    lefs = sorted(Path(flow, "platforms", "asap7", "lef").glob("asap7sc7p5t_28_*_1x_*.lef"))
    if not lefs:
        raise AreaError(f"no asap7 standard-cell LEF under {flow}")
    return lefs


def table(result):
    """Markdown rows of the estimate, one a block, and the total"""
    lines = ["| block | FinFETs | fins | capacitance (fF) | resistance (kohm) | kit cells | "
             "area estimate (um2) |", "|---|---|---|---|---|---|---|"]
    total = Totals()
    for name, totals in sorted(result.items()):
        total.add(totals)
        kit = ", ".join(f"{count} {cell}" for cell, count in sorted(totals.kit_cells.items()))
        lines.append(f"| {name} | {totals.devices} | {totals.fins} | {totals.farads * 1e15:.1f} | "
                     f"{totals.ohms / 1e3:.1f} | {kit or '-'} | {totals.total_um2():.2f} |")
    lines.append(f"| total | {total.devices} | {total.fins} | {total.farads * 1e15:.1f} | "
                 f"{total.ohms / 1e3:.1f} | | {total.total_um2():.2f} |")
    return lines, total


def estimate(root=ROOT):
    subcircuits = read_subcircuits(core_netlists(root))
    kit_sizes = read_kit_sizes(kit_lefs())
    # The HB1 and tie cells on the core's ports stand for the logic's drivers and belong to the
    # logic's own area.
    return blocks("ringinject", subcircuits, kit_sizes,
                  skip=("HB1xp67_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="area estimate of the analog core")
    parser.parse_args(argv)
    print("area: reading the core's netlists and the kit's LEF")
    try:
        lines, total = table(estimate())
    except (AreaError, OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"analog_area_um2 = {total.total_um2():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
