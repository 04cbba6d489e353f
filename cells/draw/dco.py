"""DCO leaf-cell drawings"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "cells/draw/dco.py"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# ring stage
RING_FINS = 16
LOAD_FINS = 93
COARSE_CAPS = ["0.621f", "1.113f", "2.098f", "4.062f", "7.983f", "15.821f"]

# fine bank
FINE_BITS = 7
FINE_LENGTH = "38n"
LOAD_FINS_PER_DRIVER_FIN = 4

# header
ENABLE_FINS = 2
HEADER_FINS = 32


def fins_text(count):
    return f"{count} fin" + ("s" if count > 1 else "")


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.lines.append(f"T {{Drawn by {SCRIPT}. Make changes in the script and run it again.}} "
                          "-400 -440 0 0 0.2 0.2 {}")
        self.labels = 0
        self.pins = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, net):
        self.pins += 1
        y = -400 + 20 * self.pins
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{self.pins} lab={net}}}")

    def ports(self, pairs):
        for kind, net in pairs:
            self.port(kind, net)

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def fet(self, kind, name, x, y, model, nfin, length, drain, gate, source, bulk, note):
        self.lines.append(f"C {{asap7/{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} l={length} nfin={nfin}}}")
        top, bottom = (drain, source) if kind == "nfet" else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, bulk)
        self.text(x + 90, y - 10, note)

    def two_pin(self, symbol, name, x, y, plus, minus, value=None, note=None):
        attributes = f"name={name}" + (f" value={value}" if value else "")
        self.lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.text(x + 90, y - 10, note)

    def write(self, folder, name):
        path = folder / f"{name}.sch"
        path.write_text("\n".join(self.lines) + "\n", encoding="utf-8", newline="\n")
        print(f"wrote {path}", flush=True)


def draw_stage():
    sheet = Sheet()
    sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vring")]
                + [("ipin", f"c{bit}") for bit in range(5, -1, -1)]
                + [("ipin", "in"), ("opin", "out")])

    # draw the inverter and fixed load
    sheet.fet("pfet", "N1", 0, 0, "pmos_lvt", RING_FINS, "20n", "out", "in", "vring", "vring",
              f"{RING_FINS} fins: sets the ring current, matched to N2")
    sheet.fet("nfet", "N2", 0, 100, "nmos_lvt", RING_FINS, "20n", "out", "in", "vss", "vss",
              f"{RING_FINS} fins: same as N1 for a symmetric node")
    sheet.fet("nfet", "N3", 0, 250, "nmos_lvt", LOAD_FINS, "20n", "vss", "out", "vss", "vss",
              f"{LOAD_FINS} fins gate load: caps the top band near 6.5 GHz with a load that tracks the corner")
    sheet.fet("pfet", "N4", 0, 350, "pmos_lvt", LOAD_FINS, "20n", "vdd", "out", "vdd", "vdd",
              f"{LOAD_FINS} fins: the PMOS half of the fixed load, keeps rise and fall alike")

    # draw the coarse bank
    for bit, capacitor in enumerate(COARSE_CAPS):
        x = 700
        y = 100 + 220 * bit
        fins = 2 ** bit
        sheet.two_pin("cap", f"C{bit + 1}", x, y - 80, "out", f"m{bit}", capacitor,
                      f"bit {bit}: sized from measured steps so the step is binary despite the wire load on m{bit}")
        sheet.fet("nfet", f"N{5 + bit}", x, y, "nmos_lvt", fins, "20n", f"m{bit}", f"c{bit}", "vss", "vss",
                  f"{fins_text(fins)}: same on-resistance times capacitance for every bit")
        sheet.two_pin("cwire", f"Cw{bit + 1}", x + 500, y, f"m{bit}", "vss")
    return sheet


def draw_fine():
    sheet = Sheet()
    sheet.ports([("iopin", "vdd"), ("iopin", "vss")]
                + [("ipin", f"f{bit}") for bit in range(FINE_BITS - 1, -1, -1)]
                + [("iopin", f"p{node}") for node in range(2, 6)])

    # draw the local drivers
    for bit in range(FINE_BITS):
        fins = max(1, 2 ** bit // LOAD_FINS_PER_DRIVER_FIN)
        x = -300
        y = 250 * bit
        if bit == FINE_BITS - 1:
            note = (f"{fins_text(fins)}: one driver fin for every {LOAD_FINS_PER_DRIVER_FIN} load fins"
                    f" keeps fb{bit} steady against the ring")
        else:
            note = f"{fins_text(fins)}: local driver for the {2 ** bit}-fin load of bit {bit}"
        sheet.fet("pfet", f"N{2 * bit + 1}", x, y, "pmos_lvt", fins, "20n", f"fb{bit}", f"f{bit}", "vdd", "vdd", note)
        sheet.fet("nfet", f"N{2 * bit + 2}", x, y + 100, "nmos_lvt", fins, "20n", f"fb{bit}", f"f{bit}", "vss", "vss",
                  f"{fins_text(fins)}: as the PMOS above")
        sheet.two_pin("cwire", f"Cw{bit + 1}", x - 200, y + 50, f"fb{bit}", "vss")

    # split each load over two ring nodes
    msb = FINE_BITS - 1
    loads = [(msb, 2 ** (msb - 1), "p2"), (msb, 2 ** (msb - 1), "p3")]
    for bit in range(msb - 1, 0, -1):
        loads += [(bit, 2 ** (bit - 1), "p4"), (bit, 2 ** (bit - 1), "p5")]
    loads.append((0, 1, "p4"))

    # draw the gate loads
    for index, (bit, fins, node) in enumerate(loads):
        if bit == 0:
            note = f"LSB, 1 fin at {FINE_LENGTH}: about 1.4 MHz a code near 4 GHz at tt"
        elif node in ("p2", "p4"):
            note = (f"bit {bit}, half of {2 ** bit} fins: the other half on the next node"
                    f" cancels most of the kick on fb{bit}")
        else:
            note = f"bit {bit}, second half"
        sheet.fet("nfet", f"N{2 * FINE_BITS + 1 + index}", 900, 120 * index, "nmos_lvt", fins, FINE_LENGTH,
                  f"fb{bit}", node, f"fb{bit}", "vss", note)
    sheet.text(-700, -100, "No fine load on p1, so the p5 to p1 stage that the TDC replica copies"
               " does not move with the fine code")
    return sheet


def draw_header():
    sheet = Sheet()
    sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("opin", "vring")])

    # draw the enable inverter
    sheet.fet("pfet", "N1", 0, 0, "pmos_lvt", ENABLE_FINS, "20n", "enb", "en", "vdd", "vdd",
              f"{fins_text(ENABLE_FINS)}: drives only the header gate")
    sheet.fet("nfet", "N2", 0, 100, "nmos_lvt", ENABLE_FINS, "20n", "enb", "en", "vss", "vss",
              f"{fins_text(ENABLE_FINS)}: as N1")

    # draw the header switch
    sheet.fet("pfet", "N3", 300, 0, "pmos_lvt", HEADER_FINS, "20n", "vring", "enb", "vdd", "vdd",
              f"{fins_text(HEADER_FINS)}: twice a ring PMOS, so vring sits about 70 mV below vdd at 4 GHz")
    sheet.two_pin("cwire", "Cw1", 600, 50, "enb", "vss")
    return sheet


def main():
    parser = argparse.ArgumentParser(description="Draw the DCO leaf cells.")
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="folder for the schematics (default cells/)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # draw every cell
    draw_stage().write(arguments.out, "dco_stage")
    draw_fine().write(arguments.out, "dco_fine")
    draw_header().write(arguments.out, "dco_header")


if __name__ == "__main__":
    main()
