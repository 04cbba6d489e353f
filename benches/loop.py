#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from ringinject import measure, spice  # noqa: E402

BLOCK_PREFIXES = {
    "dco": ("dco_",),
    "pulse_gen": ("pulse_gen",),
    "inj_nmos": ("inj_nmos",),
    "tdc": ("tdc_",),
    "divider": ("div_", "tspc", "retime_ff"),
    "outbuf": ("outbuf",),
}
BLOCK_SPICE = {
    "dco": ("dco.sp",),
    "tdc": ("tdc.sp",),
    "divider": ("divider.sp", "retime.sp"),
}
BLOCK_INSTANCES = {
    "pulse_gen": ("Xpulse",),
    "inj_nmos": ("Xinj",),
    "tdc": ("Xtdc",),
    "divider": ("Xdivider", "Xretime"),
}
KIT_CELLS = ("HB1xp67_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R")

FREF = 250e6
TREF = 1 / FREF
NDIV = 16
TARGET = NDIV * FREF
LSB_PS = 4.0
LOOP_GAIN = 0.09

# The loop holds e on the boundary between TDC codes 1 and 2 (e* about -3.5 ps at tt), where the
# pulse advances the ring by about 4.5 ps; the preset aims a few codes slow of that.
SETPOINT_CODE = 2
ADVANCE_PS = 4.5
LOCK_LOW, LOCK_HIGH = SETPOINT_CODE - 1, SETPOINT_CODE
REF_DELAY = 1.0e-9

# About 60 points a ring period. The step is capped by tmax almost everywhere, so a 4 ps cap runs
# 3.3 times faster than 1 ps; it moved a free-running period by 0.05 % at ss. A run that stops on
# a too-small time step is run again with the cap halved (spice.run).
STEP = "4p"
HARNESS = spice.ROOT / "build" / "rtl" / "loop_harness.vvp"

CORE_PORTS = ("ref cl5 cl4 cl3 cl2 cl1 cl0 fl6 fl5 fl4 fl3 fl2 fl1 fl0 nl4 nl3 nl2 nl1 nl0 "
              "cal16l cel injl drstl tl7 tl6 tl5 tl4 tl3 tl2 tl1 tl0 ql3 ql2 ql1 ql0 cntl clk_out")


def block_cells(block):
    """Leaf cells of a block, by the prefixes of their schematics"""
    names = sorted(path.stem for path in (spice.ROOT / "cells").glob("*.sch"))
    found = tuple(name for name in names if name.startswith(BLOCK_PREFIXES[block]))
    if not found:
        raise spice.SimulationError(f"no leaf cells of {block} in cells/")
    return found


def cells_for(stand_ins):
    cells = []
    for block in BLOCK_PREFIXES:
        if block not in stand_ins:
            cells += block_cells(block)
    return tuple(cells)


def spice_files(stand_ins):
    files = []
    for block, names in BLOCK_SPICE.items():
        if block not in stand_ins:
            files += names
    return tuple(files) + ("stub.sp",)


def core_body(stand_ins):
    """The core's lines, flattened, without the blocks that stand-ins replace"""
    lines = (spice.ROOT / "spice" / "ringinject.sp").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(".subckt ringinject ")]
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(starts) != 1 or not ends:
        raise spice.SimulationError("spice/ringinject.sp has no subckt ringinject")
    body = lines[starts[0] + 1:ends[-1]]
    while body and body[0].startswith("+"):
        body.pop(0)
    dropped = [name for block in stand_ins for name in BLOCK_INSTANCES.get(block, ())]
    lines = [line for line in body if not any(line.startswith(name + " ") for name in dropped)]
    return "Vground vss 0 0\n" + "\n".join(lines) + "\n"


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def supplies_and_reference(running):
    source = f"SIN({{vdd/2}} {{vdd/2}} {FREF:g} 0 0 -90)" if running else "DC 0"
    return f"""
* supplies: the IP, the reference driver and the clock tree apart
Vdd vdd 0 {{vdd}}
Vref_supply vddref 0 {{vdd}}
Vtree vddtree 0 {{vdd}}

* reference: a sine squared by two kit buffers
Vref refsrc 0 {source}
Xref_shaper 0 vddref refsrc refmid BUFx4_ASAP7_75t_R
Xref_driver 0 vddref refmid ref BUFx4_ASAP7_75t_R
"""


def ring_start(prefix):
    return (f".ic v({prefix}p1)=0 v({prefix}p2)={{vdd}} v({prefix}p3)=0 v({prefix}p4)={{vdd}} "
            f"v({prefix}p5)=0\n")


def free_running_deck(ctx, stand_ins, coarse, fine, stop, step):
    """The core with constant codes, no reference and the divider held"""
    includes = spice_files(stand_ins) + (() if stand_ins else ("ringinject.sp",))
    deck = spice.deck_head(ctx, "* loop bench: free-running core", includes)
    deck += supplies_and_reference(False)
    levels = dict(zip([f"cl{bit}" for bit in reversed(range(6))], bits(coarse, 6)))
    levels.update(zip([f"fl{bit}" for bit in reversed(range(7))], bits(fine, 7)))
    levels.update(zip([f"nl{bit}" for bit in reversed(range(5))], bits(NDIV, 5)))
    levels.update({"cal16l": 0, "cel": 1, "injl": 0, "drstl": 1})
    deck += "\n* codes held by sources\n"
    for name, level in levels.items():
        deck += f"V{name} {name} 0 {{{level}*vdd}}\n"
    if stand_ins:
        prefix = ""
        deck += "\n* the core, flattened\n" + core_body(stand_ins) + stand_in_lines(stand_ins)
        deck += "Vpulse_b pulse_b 0 0\nVpulse_copy_b pulse_copy_b 0 0\nVwin_b win_b 0 0\n"
    else:
        prefix = "xcore."
        deck += f"Xcore vdd 0 {CORE_PORTS} ringinject\n"
    deck += "Xstub vddtree 0 clk_out stub\n"
    deck += ring_start(prefix)
    deck += f"""
.save v({prefix}p1)
.control
tran {step} {stop:.4g} 0 {step} uic
write free.raw v({prefix}p1)
.endc
.end
"""
    return deck, prefix


def free_running_frequency(ctx, stand_ins, coarse, fine):
    stop = 2.6e-9
    deck, prefix = free_running_deck(ctx, stand_ins, coarse, fine, stop, STEP)
    spice.run(ctx, deck, f"free_c{coarse}_f{fine}")
    waves = spice.read_raw(ctx.run_dir / "free.raw")
    edges = measure.crossings(waves["time"], waves[f"v({prefix}p1)"], ctx.vdd / 2, "rise")
    edges = edges[edges > 0.8e-9]
    frequency = measure.frequency(edges)
    spice.log(f"free-running at coarse {coarse} fine {fine}: {frequency / 1e9:.4f} GHz")
    return frequency


def calibrate(ctx, stand_ins):
    """Band and fine code for the target, and the fine gain, measured on the core itself"""
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            measured[coarse, fine] = free_running_frequency(ctx, stand_ins, coarse, fine)
        return measured[coarse, fine]

    # guess the band from two probes, the period being close to linear in the coarse code
    first, second = 16, 48
    slope = (1 / frequency(second, 64) - 1 / frequency(first, 64)) / (second - first)
    guess = first + (1 / TARGET - 1 / frequency(first, 64)) / slope
    band = int(np.clip(np.ceil(guess), 0, 63))

    # step to the lowest band at or below the target with the fine code at mid-scale
    for _ in range(64):
        if frequency(band, 64) > TARGET:
            if band == 63:
                raise spice.SimulationError("no band reaches down to the target")
            band += 1
        elif band > 0 and frequency(band - 1, 64) <= TARGET:
            band -= 1
        else:
            break
    if band > 0 and frequency(band - 1, 64) - TARGET < TARGET - frequency(band, 64):
        band -= 1

    # fine gain and code over the middle half of the fine range
    upper, lower = frequency(band, 32), frequency(band, 96)
    gain = (upper - lower) / 64
    code = 32 + (upper - TARGET) / gain
    if not 8 <= code <= 119:
        raise spice.SimulationError(f"the target lies at fine code {code:.0f} of band {band}")
    return band, code, gain


def preset(ctx, coarse, code_target, gain, offset_codes, pullin):
    """Codes a few steps slow of the set-point, and KI for the planned loop gain"""
    ps_per_code = TREF * gain / TARGET * 1e12
    setpoint_code = code_target + ADVANCE_PS / ps_per_code
    fine = int(round(setpoint_code + offset_codes))
    ki = LOOP_GAIN * LSB_PS / ps_per_code
    mantissa = int(np.clip(round(ki * 64), 1, 31))
    text = (f"coarse {coarse}\nfine {fine}\npullin {pullin}\nki_mantissa {mantissa}\n"
            f"setpoint {SETPOINT_CODE}\n")
    (ctx.run_dir / "preset.txt").write_text(text)
    spice.log(f"preset coarse {coarse} fine {fine} (set-point code {setpoint_code:.1f}), "
              f"{ps_per_code:.2f} ps of e a code, KI {mantissa}/64")
    return {"coarse": coarse, "fine": fine, "setpoint_code": setpoint_code,
            "ps_per_code": ps_per_code, "ki": mantissa / 64}


def harness(ctx, stand_ins):
    """The logic's compiled simulation; stand-in blocks run in the same Icarus instance"""
    if not stand_ins:
        if not HARNESS.exists():
            raise spice.SimulationError(f"{HARNESS} is missing; run make rtl")
        return HARNESS
    output = ctx.run_dir / "loop_behav.vvp"
    sources = sorted((spice.ROOT / "rtl").glob("*.sv"))
    sources += [HERE / "loop_harness.sv", HERE / "behavioural" / "behav_blocks.sv",
                HERE / "behavioural" / "loop_behav.sv"]
    defines = []
    if "tdc" in stand_ins:
        defines.append("-DBEHAV_TDC")
    if "divider" in stand_ins:
        defines.append("-DBEHAV_DIVIDER")
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(output), "-s", "loop_behav",
                    *map(str, sources)], check=True)
    return output


def logic_lines(ctx, stand_ins, vvp):
    vdd = ctx.vdd
    lines = [
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        f".model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} "
        "t_rise=15p t_fall=15p input_load=1e-15",
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=5p',
    ]
    outputs = ([f"cl{bit}" for bit in reversed(range(6))] + [f"fl{bit}" for bit in reversed(range(7))]
               + [f"nl{bit}" for bit in reversed(range(5))] + ["cal16l", "cel", "injl", "drstl", "locked"])
    t_nodes = [f"tl{bit}" for bit in reversed(range(8))]
    q_nodes = [f"ql{bit}" for bit in reversed(range(4))]
    if stand_ins:
        inputs = ["ref", "p1", "p2", "p4", "p5", "pulse_copy", "cntl"] + t_nodes + q_nodes
        outputs += ["pulse_b", "pulse_copy_b", "win_b"]
    else:
        inputs = ["ref", "cntl"] + t_nodes + q_nodes
    digital_in = [f"d_{name}" for name in inputs]
    digital_out = [f"d_{name}" for name in outputs]
    lines.append(f"Ato_logic [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic")
    lines.append(f"Actrl [{' '.join(digital_in)}] [{' '.join(digital_out)}] ctrl")
    lines.append(f"Afrom_logic [{' '.join(digital_out)}] [{' '.join(outputs)}] from_logic")
    return "\n".join(lines) + "\n"


def stand_in_lines(stand_ins):
    lines = ["* stand-ins for blocks not yet in transistors"]
    if "pulse_gen" in stand_ins:
        lines += ["Rpulse pulse_b pulse 1", "Rpulse_copy pulse_copy_b pulse_copy 1"]
    if "inj_nmos" in stand_ins:
        lines += ["Ninj p1 pulse 0 0 nmos_lvt l=20n nfin=24"]
    if "tdc" in stand_ins:
        lines += [f"Vt{bit} t{bit} 0 0" for bit in range(8)]
    if "divider" in stand_ins:
        lines += [f"Vq{bit} q{bit} 0 0" for bit in range(4)] + ["Rwin win_b win 1"]
        lines += ["Rdout dout 0 1meg", "Rrst rst 0 1meg"]
    return "\n".join(lines) + "\n"


def loop_deck(ctx, stand_ins, vvp, stop, step):
    includes = spice_files(stand_ins) + (() if stand_ins else ("ringinject.sp",))
    deck = spice.deck_head(ctx, "* loop bench: closed loop", includes)
    deck += supplies_and_reference(True)
    deck += logic_lines(ctx, stand_ins, vvp)
    if stand_ins:
        prefix = ""
        deck += "\n* the core, flattened\n" + core_body(stand_ins) + stand_in_lines(stand_ins)
    else:
        prefix = "xcore."
        deck += f"\nXcore vdd 0 {CORE_PORTS} ringinject\n"
    deck += "Xstub vddtree 0 clk_out stub\n"
    deck += ring_start(prefix)
    probes = " ".join(f"v({prefix}{node})" for node in ("p1", "p5", "pulse")) + " v(xstub.far) i(vdd)"

    # keep only the probes: every node of the core over the whole run would take about 8 GB
    deck += f"""
.save {probes}
.control
tran {step} {stop:.4g} 0 {step} uic
write loop.raw {probes}
.endc
.end
"""
    return deck, prefix


def read_log(path):
    """Rows of the logic's own log, one per reference rising edge"""
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time_ps", "state", "t", "k", "r2", "f", "c", "locked",
                                         "count"]:
        raise spice.SimulationError(f"{path} has no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 9 or not re.fullmatch(r"[01xz]{8}", fields[2]):
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}")
        try:
            rows.append({"time": int(fields[0]) * 1e-12, "state": fields[1], "k": int(fields[3]),
                         "r2": int(fields[4]), "f": int(fields[5]), "c": int(fields[6]),
                         "locked": int(fields[7]), "count": int(fields[8])})
        except ValueError:
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}") from None
    return rows


def analyse(ctx, prefix, rows, settings):
    waves = spice.read_raw(ctx.run_dir / "loop.raw")
    time = waves["time"]
    half = ctx.vdd / 2
    pulses = measure.crossings(time, waves[f"v({prefix}pulse)"], half, "rise")
    if pulses.size == 0:
        raise spice.SimulationError("no injection pulse in the run")
    p5_rise = measure.crossings(time, waves[f"v({prefix}p5)"], half, "rise")
    p1_fall = measure.crossings(time, waves[f"v({prefix}p1)"], half, "fall")

    # phase error at the first injection that can be paired with a ring edge
    figures = {"locked": 0, "lock_cycles": 0}
    for pulse in pulses[:4]:
        try:
            first = measure.injection_errors(p5_rise, np.array([pulse]), p1_fall, 1 / TARGET)
        except ValueError:
            continue
        figures["e_start_ps"] = first[0] * 1e12
        break

    tracking = [row for row in rows if row["state"] in ("TRACK", "LOCKED")]
    if tracking:
        codes = np.array([row["k"] for row in tracking])
        fine = np.array([row["f"] for row in tracking])
        locked, tail, start = measure.lock_tail(codes, fine, LOCK_LOW, LOCK_HIGH, 2, 16)
        figures["locked"] = int(locked)
        figures["lock_cycles"] = tail
        figures["fine_final"] = float(np.median(fine[start:])) if tail else float(fine[-1])
    else:
        locked = False

    # locked window: whole reference cycles from the first settled reading to the end
    if locked:
        reading_time = tracking[start]["time"] - TREF
        window_start = pulses[np.searchsorted(pulses, reading_time - TREF / 2)]
        cycles = int((time[-1] - window_start) // TREF)
        window_stop = window_start + cycles * TREF
        figures["settle_ns"] = (window_start - pulses[0]) * 1e9
        clock = measure.crossings(time, waves["v(xstub.far)"], half, "rise")
        clock = clock[(clock >= window_start) & (clock <= window_stop)]
        figures["spur_dbc"] = measure.spur_dbc(clock, FREF)
        figures["power_mw"] = measure.mean_power(time, waves["i(vdd)"], ctx.vdd, window_start,
                                                 window_stop) * 1e3
        in_window = (pulses >= window_start) & (pulses < window_stop)
        errors = measure.injection_errors(p5_rise, pulses[in_window], p1_fall, 1 / TARGET)
        figures["e_min_ps"] = errors.min() * 1e12
        figures["e_max_ps"] = errors.max() * 1e12

        # one divided edge a reference cycle shows the divider restarted on an injected edge
        figures["count_errors"] = sum(row["count"] != 1 for row in tracking[start:])
    figures["fine_preset"] = settings["fine"]
    return figures


def plot(ctx, prefix, rows, path):
    """Fine code, TDC code and e against time, for the datasheet"""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = spice.read_raw(ctx.run_dir / "loop.raw")
    time = waves["time"]
    half = ctx.vdd / 2
    pulses = measure.crossings(time, waves[f"v({prefix}pulse)"], half, "rise")
    p5_rise = measure.crossings(time, waves[f"v({prefix}p5)"], half, "rise")
    p1_fall = measure.crossings(time, waves[f"v({prefix}p1)"], half, "fall")
    points = []
    for pulse in pulses:
        try:
            error = measure.injection_errors(p5_rise, np.array([pulse]), p1_fall, 1 / TARGET)[0]
        except ValueError:
            continue
        points.append((pulse * 1e9, error * 1e12))
    tracking = [row for row in rows if row["state"] != "RESET"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].step([row["time"] * 1e9 for row in tracking], [row["f"] for row in tracking],
                 where="post")
    axes[0].set_ylabel("fine code")
    axes[1].step([row["time"] * 1e9 for row in tracking], [row["k"] for row in tracking],
                 where="post")
    axes[1].set_ylabel("TDC code")
    axes[2].plot(*zip(*points), "o", markersize=3)
    axes[2].set_ylabel("e (ps)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"closed loop on transistors, {ctx.label}, schematic")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    spice.log(f"wrote {path}")


def main(argv):
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins")
    parser.add_argument("--track-cycles", type=int, default=36)
    parser.add_argument("--pullin", type=int, default=3)
    parser.add_argument("--offset-codes", type=float, default=3.0)
    parser.add_argument("--plot", help="while designing: write a PNG of the lock transient")
    parser.add_argument("--analyse-only", action="store_true",
                        help="while designing: measure the last run in the run folder again")
    args, rest = parser.parse_known_args(argv)
    stand_ins = tuple(name for name in args.stand_in.split(",") if name)
    unknown = set(stand_ins) - set(BLOCK_PREFIXES)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")

    ctx = spice.context(rest, cells=cells_for(stand_ins), kit_cells=KIT_CELLS, name="loop")
    spice.log(f"loop bench at {ctx.label}, stand-ins: {', '.join(stand_ins) or 'none'}")

    # set-up and start on the harness's bus clock (3.2 ns), INJ from the second reference rise,
    # then pull-in and restart
    start_cycles = 1 + args.pullin + 3
    stop = REF_DELAY + (start_cycles + args.track_cycles) * TREF
    prefix = "" if stand_ins else "xcore."
    if args.analyse_only and not ctx.under_signoff:
        settings = json.loads((ctx.run_dir / "settings.txt").read_text())
        cpu = settings["cpu"]
    else:
        # measure the band, fine code and fine gain on this corner's core
        coarse, code_target, gain = calibrate(ctx, stand_ins)
        settings = preset(ctx, coarse, code_target, gain, args.offset_codes, args.pullin)
        settings.update(coarse=coarse, gain=gain)

        # run the closed loop
        vvp = harness(ctx, stand_ins)
        deck, prefix = loop_deck(ctx, stand_ins, vvp, stop, STEP)
        spice.log(f"closed loop for {stop * 1e9:.0f} ns")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        spice.run(ctx, deck, "loop")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        step = max(spice.step_cap((ctx.run_dir / "loop.sp").read_text()))
        settings.update(cpu=cpu, step_ps=step * 1e12)
        (ctx.run_dir / "settings.txt").write_text(json.dumps(settings))

    rows = read_log(ctx.run_dir / "ctrl_log.txt")
    figures = analyse(ctx, prefix, rows, settings)
    figures["coarse"] = settings["coarse"]
    figures["kfine_mhz"] = settings["gain"] / 1e6
    figures["cpu_s_per_ns"] = cpu / (stop * 1e9)
    figures["step_ps"] = settings["step_ps"]
    for name, value in figures.items():
        spice.figure(name, value)
    if args.plot:
        plot(ctx, prefix, rows, Path(args.plot))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
