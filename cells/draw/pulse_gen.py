"""Injection pulse generator and injection device drawings"""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "cells/draw/pulse_gen.py"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# sizes
DELAY_RESISTOR = "14.5k"
DELAY_CAP_FINS = 64
STOP_FINS = 2
GATE_STOP_P_FINS = 4
GATE_N_FINS = 4
DRIVE_P_FINS = 6
DRIVE_N_FINS = 4
COPY_GATE_P_FINS = 6
COPY_GATE_N_FINS = 4
COPY_DRIVE_P_FINS = 5
COPY_DRIVE_N_FINS = 3
INJECT_FINS = 24

# layout
COLUMN = 260
PMOS_ROW = -100
NMOS_ROW = 100
STACK_STEP = 120
WIRE_ROW = 600


def column(index):
    return index * COLUMN


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.lines.append(f"T {{Drawn by {SCRIPT}. Make changes in the script and run it again.}} "
                          "-400 -360 0 0 0.2 0.2 {}")
        self.labels = 0
        self.notes = []

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def ports(self, groups):
        y = -300
        for number, (kind, net) in enumerate(((kind, net) for kind, nets in groups for net in nets), start=1):
            self.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name=p{number} lab={net}}}")
            y += 20

    def fet(self, kind, x, y, name, model, nfin, drain, gate, source, bulk, note):
        symbol = "nfet" if kind == "n" else "pfet"
        self.lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, bulk, 1)
        self.notes.append(f"T {{{note}}} {x - 60} {y + (50 if kind == 'n' else -80)} 0 0 0.2 0.2 {{}}")

    def two_pin(self, symbol, x, y, attributes, plus, minus, note=None):
        self.lines.append(f"C {{asap7/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.notes.append(f"T {{{note}}} {x + 20} {y - 10} 0 0 0.2 0.2 {{}}")

    def write(self, folder, name):
        path = folder / f"{name}.sch"
        path.write_text("\n".join(self.lines + self.notes) + "\n", encoding="utf-8", newline="\n")
        print(f"wrote {path}", flush=True)


def draw_pulse_gen():
    sheet = Sheet()
    sheet.ports([("iopin", ["vdd", "vss"]), ("ipin", ["ref", "inj_en"]), ("opin", ["pulse", "pulse_copy"])])

    # draw the delay
    sheet.two_pin("res", column(0), 0, f"name=R1 value={DELAY_RESISTOR}", "ref", "ref_rc",
                  f"{DELAY_RESISTOR}: with the gate load below, centres the pulse in 35 to 55 ps")
    sheet.fet("n", column(1), NMOS_ROW, "Ndelay_cap", "nmos_slvt", DELAY_CAP_FINS, "vss", "ref_rc", "vss", "vss",
              f"{DELAY_CAP_FINS} fins: gate load grows at ff and shrinks at ss, against R1, and swamps the wire load")
    sheet.fet("p", column(2), PMOS_ROW, "Nstop_p", "pmos_slvt", STOP_FINS, "stop", "ref_rc", "vdd", "vdd",
              f"{STOP_FINS} fins: drives the NAND3 stop inputs")
    sheet.fet("n", column(2), NMOS_ROW, "Nstop_n", "nmos_slvt", STOP_FINS, "stop", "ref_rc", "vss", "vss",
              f"{STOP_FINS} fins: matches the pull-up")

    # invert ref for the latch
    sheet.fet("p", column(3), PMOS_ROW, "Nref_b_p", "pmos_slvt", 1, "ref_b", "ref", "vdd", "vdd",
              "1 fin: latch clock only")
    sheet.fet("n", column(3), NMOS_ROW, "Nref_b_n", "nmos_slvt", 1, "ref_b", "ref", "vss", "vss",
              "1 fin: latch clock only")

    # draw the enable latch
    sheet.fet("p", column(4), PMOS_ROW, "Nin_p", "pmos_slvt", 1, "inj_en", "ref", "latch", "vdd",
              "1 fin: input gate, open while ref is low")
    sheet.fet("n", column(4), NMOS_ROW, "Nin_n", "nmos_slvt", 1, "inj_en", "ref_b", "latch", "vss",
              "1 fin: input gate")
    sheet.fet("p", column(5), PMOS_ROW, "Nlatch_p", "pmos_slvt", 1, "latch_b", "latch", "vdd", "vdd",
              "1 fin: minimum")
    sheet.fet("n", column(5), NMOS_ROW, "Nlatch_n", "nmos_slvt", 1, "latch_b", "latch", "vss", "vss",
              "1 fin: minimum")
    sheet.fet("p", column(6), PMOS_ROW, "Nenable_p", "pmos_slvt", 1, "enable", "latch_b", "vdd", "vdd",
              "1 fin: minimum")
    sheet.fet("n", column(6), NMOS_ROW, "Nenable_n", "nmos_slvt", 1, "enable", "latch_b", "vss", "vss",
              "1 fin: minimum")
    sheet.fet("p", column(7), PMOS_ROW, "Nhold_p", "pmos_slvt", 1, "enable", "ref_b", "latch", "vdd",
              "1 fin: feedback gate, closed while ref is high")
    sheet.fet("n", column(7), NMOS_ROW, "Nhold_n", "nmos_slvt", 1, "enable", "ref", "latch", "vss",
              "1 fin: feedback gate")

    # draw the NAND3 gate
    sheet.fet("p", column(8), PMOS_ROW, "Ngate_ref_p", "pmos_slvt", 1, "pulse_b", "ref", "vdd", "vdd",
              "1 fin: holds pulse_b while ref is low")
    sheet.fet("p", column(9), PMOS_ROW, "Ngate_stop_p", "pmos_slvt", GATE_STOP_P_FINS, "pulse_b", "stop", "vdd", "vdd",
              f"{GATE_STOP_P_FINS} fins: ends the pulse")
    sheet.fet("p", column(10), PMOS_ROW, "Ngate_enable_p", "pmos_slvt", 1, "pulse_b", "enable", "vdd", "vdd",
              "1 fin: holds pulse_b when disabled")
    sheet.fet("n", column(8), NMOS_ROW, "Ngate_ref_n", "nmos_slvt", GATE_N_FINS, "pulse_b", "ref", "stack1", "vss",
              f"{GATE_N_FINS} fins: ref on top so the rise waits on no internal node")
    sheet.fet("n", column(9), NMOS_ROW + STACK_STEP, "Ngate_stop_n", "nmos_slvt", GATE_N_FINS,
              "stack1", "stop", "stack2", "vss", f"{GATE_N_FINS} fins: NAND3 stack")
    sheet.fet("n", column(10), NMOS_ROW + 2 * STACK_STEP, "Ngate_enable_n", "nmos_slvt", GATE_N_FINS,
              "stack2", "enable", "vss", "vss", f"{GATE_N_FINS} fins: NAND3 stack")

    # draw the pulse driver
    sheet.fet("p", column(11), PMOS_ROW, "Ndrive_p", "pmos_slvt", DRIVE_P_FINS, "pulse", "pulse_b", "vdd", "vdd",
              f"{DRIVE_P_FINS} fins: rise into the {INJECT_FINS}-fin inj_nmos gate")
    sheet.fet("n", column(11), NMOS_ROW, "Ndrive_n", "nmos_slvt", DRIVE_N_FINS, "pulse", "pulse_b", "vss", "vss",
              f"{DRIVE_N_FINS} fins: fall into the same gate")

    # copy the gate and driver for the TDC start
    sheet.fet("p", column(12), PMOS_ROW, "Ncopy_ref_p", "pmos_slvt", COPY_GATE_P_FINS, "copy_b", "ref", "vdd", "vdd",
              f"{COPY_GATE_P_FINS} fins: same drain load as the three NAND3 pull-ups")
    sheet.fet("n", column(12), NMOS_ROW, "Ncopy_ref_n", "nmos_slvt", COPY_GATE_N_FINS, "copy_b", "ref", "copy1", "vss",
              f"{COPY_GATE_N_FINS} fins: same stack as the NAND3")
    sheet.fet("n", column(13), NMOS_ROW + STACK_STEP, "Ncopy_mid_n", "nmos_slvt", COPY_GATE_N_FINS,
              "copy1", "vdd", "copy2", "vss", f"{COPY_GATE_N_FINS} fins: always on, completes the stack")
    sheet.fet("n", column(14), NMOS_ROW + 2 * STACK_STEP, "Ncopy_low_n", "nmos_slvt", COPY_GATE_N_FINS,
              "copy2", "vdd", "vss", "vss", f"{COPY_GATE_N_FINS} fins: always on, completes the stack")
    sheet.fet("p", column(15), PMOS_ROW, "Ncopy_drive_p", "pmos_slvt", COPY_DRIVE_P_FINS,
              "pulse_copy", "copy_b", "vdd", "vdd",
              f"{COPY_DRIVE_P_FINS} fins: rises with the pulse into the TDC start and release flop")
    sheet.fet("n", column(15), NMOS_ROW, "Ncopy_drive_n", "nmos_slvt", COPY_DRIVE_N_FINS,
              "pulse_copy", "copy_b", "vss", "vss", f"{COPY_DRIVE_N_FINS} fins: follows ref falling, not timed")

    # load every local net
    local_nets = ["ref_rc", "stop", "ref_b", "latch", "latch_b", "enable", "pulse_b", "stack1", "stack2",
                  "copy_b", "copy1", "copy2"]
    for index, net in enumerate(local_nets):
        sheet.two_pin("cwire", column(index) + 100, WIRE_ROW, f"name=Cw{index + 1}", net, "vss")
    return sheet


def draw_inj_nmos():
    sheet = Sheet()
    sheet.ports([("iopin", ["vdd", "vss"]), ("ipin", ["gate"]), ("iopin", ["node"])])
    sheet.fet("n", 0, 0, "Ninject", "nmos_slvt", INJECT_FINS, "node", "gate", "vss", "vss",
              f"{INJECT_FINS} fins: Dtau1 above 38 ps at every corner, and 96 fins only lift b"
              " from 0.60 to 0.75 while loading p1 more")
    return sheet


def main():
    parser = argparse.ArgumentParser(description="Draw the injection pulse generator and injection device.")
    parser.add_argument("--out", type=Path, default=ROOT / "cells", help="folder for the schematics (default cells/)")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # draw every cell
    draw_pulse_gen().write(arguments.out, "pulse_gen")
    draw_inj_nmos().write(arguments.out, "inj_nmos")


if __name__ == "__main__":
    main()
