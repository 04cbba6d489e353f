#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from ringinject import gain, measure, model, spice  # noqa: E402

CELLS_DIR = spice.ROOT / "cells"
SPICE_DIR = spice.ROOT / "spice"
HARNESS = spice.ROOT / "build" / "rtl" / "loop_harness.vvp"

BLOCK_PREFIXES = {
    "dco": ("dco_",),
    "pulse_gen": ("pulse_gen",),
    "inj_nmos": ("inj_nmos",),
    "tdc": ("tdc_",),
    "divider": ("div_", "tspc", "retime_ff"),
    "outbuf": ("outbuf",),
    "multi": ("multi_",),
}
BLOCK_SPICE = {
    "dco": ("dco.sp",),
    "multi": ("inject.sp",),
    "tdc": ("tdc.sp",),
    "divider": ("divider.sp", "retime.sp"),
}
BLOCK_INSTANCES = {
    "multi": ("Xmulti",),
    "pulse_gen": ("Xpulse",),
    "inj_nmos": ("Xinj",),
    "tdc": ("Xtdc",),
    "divider": ("Xdivider", "Xretime"),
}
KIT_CELLS = ("HB1xp67_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "TIEHIx1_ASAP7_75t_R")

# logic outputs and the core ports that they drive, bit by bit from the top
LOGIC_NODES = {"c": "cl", "f": "fl", "n": "nl", "cal16": "cal16l", "ce": "cel", "inj_en": "injl",
               "div_rst": "drstl", "locked": "locked", "d": "dl", "u": "ul", "inj_mode": "injml"}

FREF = 250e6
TREF = 1 / FREF
NDIV = 16
TARGET = NDIV * FREF
LSB_PS = 4.0
DITHER_PERIOD = 8

# The full run keeps the gain of its recorded runs. The run in lock takes KI from the logic's own
# gain arithmetic at GAIN_TARGET.
FULL_LOOP_GAIN = 0.09

# Lock is judged as the logic judges it: the mean reading over every dither period within half a
# code of the set-point boundary. The full run must end with two dither periods of it.
FULL_LOCK_CYCLES = 16

# The loop holds e on the boundary between TDC codes 1 and 2 (e* about -3.5 ps at tt), where the
# pulse advances the ring by about 4.5 ps; the full run's preset aims a few codes slow of that.
SETPOINT_CODE = 2
ADVANCE_PS = 4.5
LOCK_LOW, LOCK_HIGH = SETPOINT_CODE - 1, SETPOINT_CODE
FIRST_RISE = 1.0e-9



def multiphase(ctx):
    return bool(getattr(ctx, "extra", {}).get("injection_mode"))


def trim_from_fits(fits):
    """Trim code that puts the fitted TDC boundary nearest the fitted e*, and that boundary

    The set-point trim runs only after a calibration, so a run started from preset codes is given
    the code that the trim would settle to. With multiphase injection the fitted e* is that of
    the multiphase pulses, so the same rule gives the lower code that the mode needs.
    """
    return model.trim_for(fits, fits["setpoint_ps"])

# About 60 points a ring period. The step is capped by tmax almost everywhere, so a 4 ps cap runs
# 3.3 times faster than 1 ps; it moved a free-running period by 0.05 % at ss. A run that stops on
# a too-small time step is run again with a smaller cap (spice.run).
STEP_PS = 4.0
STEP = f"{STEP_PS:g}p"

# The run in lock starts at 3.2 ps. With the start-delay DACs in the TDC, four of five 4 ps runs
# stopped on a too-small time step late in the run, which costs more than the smaller cap.
LOCK_STEP_PS = 3.2

# Steps of the run in lock, sized so that one fine-code event (about 1.41 ps a cycle) is small
# against either response: the phase step is three LSB and at least 12 ps, the frequency step six
# fine codes. Both move the pulse earlier against the ring, towards the slow side of e*. There A(e)
# keeps rising (about 19 ps at e = +20 ps at tt), so the pulse carries the step's 8.4 ps a cycle
# until the FTL takes it over, and in the model's run of both steps e peaks about 12 ps above e*,
# reading code 5 or 6 of 8. On the fast side A(e) falls to nothing, so a fast ring runs away from
# the pulse and out of the lock range within a few cycles, and a phase step reads code 0.
PHASE_STEP_LSB = 3
PHASE_STEP_MIN_PS = 12.0
FREQUENCY_STEP_CODES = 6
RAMP = 50e-12

# Rules of the frequency step: the FTL's integrator moves at least half a code towards a faster
# ring, and e ends at least this far below its peak.
INTEGRATOR_MOVE_CODES = 0.5
TURN_BACK_PS = 0.5

# The run in lock: INJ with no pull-in, so the first pulse releases the divider, then one whole
# dither period without a step, then the two steps and their responses.
LOCK_PULLIN = 0
QUIET_CYCLES = DITHER_PERIOD
PHASE_CYCLES = 5
FREQUENCY_CYCLES = 12

# The fine code of the run in lock comes from the settled period of the ring at constant codes,
# with every load of the core on it, the reference running and the divider released, but no
# logic and no injection. The DCO bench's deck with its stand-in loads ran the ring 6 to 17 ps a
# reference cycle slower than the core at the same codes, so neither it nor the model's DCO fit,
# which runs on it, can place the code. The free run is made where the DCO fit puts A(e*) of
# slip, the fit's gain a code carries it to the lock code, and the model's period at the band is
# moved by the fit's miss there. The slip is read over the last 2 ns of the free run, and its
# drift against the 2 ns before is printed. The run starts from the plates' .ic, and the open
# coarse switches' drain junctions settle with the hold's 2 to 5 ns, so the span opens 28 ns in,
# as the logic's count windows do.
NATURAL_STOP = 30e-9
NATURAL_SPAN = 2e-9

# The ring's slip in the quiet period is read from its edges between pulses, clear of the pulse
# and of the next code change.
SLIP_AFTER_PULSE = 0.5e-9
SLIP_BEFORE_PULSE = 0.1e-9

# A pulse's start edge is pulse_copy within this of the pulse; it leaves the DACs within the next.
PAIR_WINDOW = 20e-12
START_WINDOW = 100e-12

# The alignment run stops this long before the first pulse and carries the ring's period over
# its last 1.5 ns on to the pulse.
ALIGN_LEAD = 1.2e-9
ALIGN_SPAN = 1.5e-9

# The count reaches the logic through a synchroniser, so its first cycles after the restart read 0.
COUNT_LATENCY = 6

# The model's settling run starts like the full run: a few codes slow and a phase error.
SETTLE_CYCLES = 72
SETTLE_PULLIN = 3
SETTLE_OFFSET_CODES = 3
SETTLE_E_START_PS = 25.0

# The harness writes its presets on a 10 GHz bus clock of its own: two reset cycles, two
# synchroniser cycles, then two cycles a write, counting a park write and the start.
SETUP_PERIOD = 0.1e-9
EXTRA_WRITES = 2
RISE_AFTER_SETUP = 0.15e-9


def block_cells(block):
    """Leaf cells of a block, by the prefixes of their schematics"""
    names = sorted(path.stem for path in CELLS_DIR.glob("*.sch"))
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
    """The SPICE levels above the leaf cells, by path"""
    files = []
    for block, names in BLOCK_SPICE.items():
        if block not in stand_ins:
            files += names
    return tuple(str(SPICE_DIR / name) for name in files + ["stub.sp"])


def core_file():
    return str(SPICE_DIR / "ringinject.sp")


def core_lines():
    lines = Path(core_file()).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(".subckt ringinject ")]
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(starts) != 1 or not ends:
        raise spice.SimulationError("spice/ringinject.sp has no subckt ringinject")
    return lines[starts[0]:ends[-1]]


def core_ports():
    """Ports of the core after vdd and vss, from its subckt line"""
    lines = core_lines()
    words = lines[0].split()[2:]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    if words[:2] != ["vdd", "vss"]:
        raise spice.SimulationError("the core's ports do not begin with vdd vss")
    return words[2:]


def core_body(stand_ins):
    """The core's lines, flattened, without the blocks that stand-ins replace"""
    body = core_lines()[1:]
    while body and body[0].startswith("+"):
        body.pop(0)
    dropped = [name for block in stand_ins for name in BLOCK_INSTANCES.get(block, ())]
    lines = [line for line in body if not any(line.startswith(name + " ") for name in dropped)]
    return "Vground vss 0 0\n" + "\n".join(lines) + "\n"


def harness_ports(vvp):
    """Inputs and outputs of the compiled harness, in order, with their widths"""
    text = Path(vvp).read_text(errors="replace")
    root = re.search(r"^\S+ \.scope module, \"(\w+)\".*?(?=^\S+ \.scope )", text, re.M | re.S)
    if not root:
        raise spice.SimulationError(f"{vvp} has no root module")
    ports = {"INPUT": [], "OUTPUT": []}
    for match in re.finditer(r"\.port_info \d+ /(INPUT|OUTPUT) (\d+) \"([^\"]+)\"", root.group(0)):
        ports[match.group(1)].append((match.group(3).strip(), int(match.group(2))))
    if not ports["INPUT"] or not ports["OUTPUT"]:
        raise spice.SimulationError(f"{vvp} lists no ports for {root.group(1)}")
    return ports["INPUT"], ports["OUTPUT"]


def bit_nodes(prefix, width):
    if width == 1:
        return [prefix]
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def ctrl_inputs():
    """Core ports that ctrl drives"""
    return {port for port in core_ports() if port[:-1] in ("cl", "fl", "nl", "dl", "ul")
            or port in ("cal16l", "cel", "injl", "injml", "drstl")}


def logic_outputs(vvp):
    """Core nodes driven by the harness, in the order of its output vector"""
    nodes = []
    for name, width in harness_ports(vvp)[1]:
        if name not in LOGIC_NODES:
            raise spice.SimulationError(f"harness output {name} has no node in the bench")
        nodes += bit_nodes(LOGIC_NODES[name], width)
    driven = set(nodes) - {"locked"}
    inputs = ctrl_inputs()
    if driven != inputs:
        raise spice.SimulationError(
            f"harness and core disagree: driven {sorted(driven - inputs)}, "
            f"undriven {sorted(inputs - driven)}")
    return nodes


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def supplies():
    return """
* supplies: the IP, the reference driver and the clock tree apart
Vdd vdd 0 {vdd}
Vref_supply vddref 0 {vdd}
Vtree vddtree 0 {vdd}
"""


def reference(first_rise, phase_step=None, frequency_step=None):
    """A sine at fref squared by two kit buffers, rising through vdd/2 at first_rise + k Tref

    The sine runs from time zero. Held at 0 V until its first rise, it slowed the set-up of the
    loop deck 3.4 times, because the kit buffers converge poorly with their input on the rail.

    phase_step is (time, seconds): every later edge comes that much earlier. frequency_step is
    (time, ratio): from that time on the reference runs faster by the ratio. Both are smoothed
    over about 0.2 ns so that the source sets no breakpoint.
    """
    advance = "0"
    if phase_step:
        when, size = phase_step
        advance += f"+{size:.6g}*(1+tanh((time-{when:.12g})/{RAMP:g}))/2"
    if frequency_step:
        when, ratio = frequency_step
        advance += f"+{ratio:.6g}*(time-{when:.12g})*(1+tanh((time-{when:.12g})/{RAMP:g}))/2"
    return f"""
* reference: a sine squared by two kit buffers
Bref refsrc 0 V={{vdd/2}}*(1+sin({2 * np.pi * FREF:.12g}*(time-{first_rise:.12g}+{advance})))
Xref_shaper 0 vddref refsrc refmid BUFx4_ASAP7_75t_R
Xref_driver 0 vddref refmid ref BUFx4_ASAP7_75t_R
"""


def ring_start(prefix):
    return (f".ic v({prefix}p1)=0 v({prefix}p2)={{vdd}} v({prefix}p3)=0 v({prefix}p4)={{vdd}} "
            f"v({prefix}p5)=0\n")


HELD_CODES = """* The coarse, divide-ratio, trim and mode codes and cal16 and ce never change in a run at
* constant codes, so sources hold them where ctrl's kit drivers would, which spares the drivers'
* parasitic networks (about 15 % of the deck's time)."""

# In the default mode the multiphase line does not switch, so the run in lock keeps only what the
# line leaves on ref and on the ring: its first stage and the drains of the later injectors.
QUIET_LINE = """* The multiphase line is idle in the default mode: only its first stage, on ref, and the later
* injectors' drains, on the ring, are kept, which loads both as the line does and spares its devices.
Xmulti_start vdd vss vdd ref inj_en inj_mode c5 c4 c3 c2 c1 c0 multi_line1 multi_start
Cw_multi_line1 multi_line1 vss {cwire*cap_scale}
Xmulti_inj2 vdd vss vss p2 multi_nmos
Xmulti_inj3 vdd vss vss p3 multi_nmos
Xmulti_inj4 vdd vss vss p4 multi_nmos
Xmulti_inj5 vdd vss vss p5 multi_nmos"""


def static_levels(coarse, trim):
    """Levels of the codes that a run at constant coarse and trim codes never changes, by the
    core's net that ctrl's output driver drives"""
    levels = dict(zip([f"c{bit}" for bit in reversed(range(6))], bits(coarse, 6)))
    levels.update(zip([f"n{bit}" for bit in reversed(range(5))], bits(NDIV, 5)))
    levels.update(zip([f"d{bit}" for bit in reversed(range(6))], bits(trim, 6)))
    levels.update(cal16=0, ce=1, inj_mode=0)
    return levels


def quiet_core_text(levels):
    """The core as subckt ringinject_quiet: its multiphase line replaced by the loads it leaves,
    and ctrl's drivers of the codes in levels replaced by sources at those levels"""
    lines = core_lines()
    found = [index for index, line in enumerate(lines) if line.startswith("Xmulti ")]
    if len(found) != 1 or lines[found[0] + 1].startswith("+"):
        raise spice.SimulationError("spice/ringinject.sp has no one-line Xmulti instance")
    lines[0] = lines[0].replace(".subckt ringinject ", ".subckt ringinject_quiet ", 1)
    lines[found[0]] = QUIET_LINE
    held = []
    for index, line in enumerate(lines):
        words = line.split()
        if line.startswith("Xbuf_") and len(words) == 6 and words[4] in levels:
            lines[index] = f"Vhold_{words[4]} {words[4]} vss {{{levels[words[4]]}*vdd}}"
            held.append(words[4])
    if sorted(held) != sorted(levels):
        raise spice.SimulationError(f"the core has no driver of {sorted(set(levels) - set(held))}")
    body = next(index for index in range(1, len(lines)) if not lines[index].startswith("+"))
    lines.insert(body, HELD_CODES)
    return "\n".join(lines) + "\n.ends\n"


def quiet_core_file(ctx, levels):
    path = ctx.run_dir / "ringinject_quiet.sp"
    path.write_text("* loop bench: the core with the idle multiphase line as its loads\n"
                    + quiet_core_text(levels))
    return str(path)


def core_instance(ctx, stand_ins, quiet=None):
    if stand_ins:
        return "", "\n* the core, flattened\n" + core_body(stand_ins) + stand_in_lines(stand_ins)
    name = "ringinject_quiet" if quiet else "ringinject"
    return "xcore.", f"\nXcore vdd 0 {' '.join(core_ports())} {name}\n"


def core_includes(ctx, stand_ins, quiet):
    """SPICE files of a deck: the blocks, then the core or its quiet copy, quiet holding the
    static code levels or None"""
    if stand_ins:
        return spice_files(stand_ins)
    return spice_files(stand_ins) + ((quiet_core_file(ctx, quiet),) if quiet else (core_file(),))


def quiet_mode(ctx, coarse, trim):
    """Static code levels where a deck may carry the idle multiphase line as its loads and hold
    the static codes by sources, else None"""
    return None if multiphase(ctx) else static_levels(coarse, trim)


def free_running_deck(ctx, stand_ins, coarse, fine, stop, step, trim, divider=False, quiet=None):
    """The core with constant codes and no injection

    Without divider the reference is held low and the divider held. With it the reference runs
    and its first edge releases the divider, which loads the ring as in lock.
    """
    deck = spice.deck_head(ctx, "* loop bench: free-running core",
                           core_includes(ctx, stand_ins, quiet))
    deck += supplies()
    deck += reference(FIRST_RISE) if divider else "\n* reference held low\nVref ref 0 0\n"
    levels = dict(zip(bit_nodes("cl", 6), bits(coarse, 6)))
    levels.update(zip(bit_nodes("fl", 7), bits(fine, 7)))
    levels.update(zip(bit_nodes("nl", 5), bits(NDIV, 5)))
    levels.update({"cal16l": 0, "cel": 1, "injl": 0, "injml": int(multiphase(ctx)),
                   "drstl": 0 if divider else 1})
    trim_ports = [port for port in core_ports() if port[:-1] == "dl"]
    levels.update(zip(trim_ports, bits(trim, len(trim_ports))))
    levels.update({port: 0 for port in core_ports() if port[:-1] == "ul"})

    # drive every port that ctrl drives in the core, and no other
    if set(levels) != ctrl_inputs():
        raise spice.SimulationError(
            f"free-running deck and core disagree: driven {sorted(set(levels) - ctrl_inputs())}, "
            f"undriven {sorted(ctrl_inputs() - set(levels))}")
    deck += "\n* codes held by sources\n"
    for name, level in levels.items():
        deck += f"V{name} {name} 0 {{{level}*vdd}}\n"
    prefix, core = core_instance(ctx, stand_ins, quiet)
    deck += core
    if stand_ins:
        deck += "Vpulse_b pulse_b 0 0\nVpulse_copy_b pulse_copy_b 0 0\nVwin_b win_b 0 0\n"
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


def edge_slip_ps(falls, start, stop, ndiv=NDIV, reference=TREF):
    """Slip a reference cycle in ps, N periods less the reference period, from the ring's edges
    between start and stop, the period taken as the least-squares slope of edge time on count"""
    falls = np.asarray(falls, dtype=float)
    if falls.ndim != 1 or not np.all(np.isfinite(falls)):
        raise ValueError("ring edges must be a series of finite times")
    if np.any(np.diff(falls) <= 0):
        raise ValueError("ring edges must rise in time")
    inside = falls[(falls >= start) & (falls <= stop)]
    if inside.size < 4:
        raise ValueError(f"{inside.size} ring edges between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns, at least 4 are needed")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return float((ndiv * period - reference) * 1e12)


def natural_slip(ctx, coarse, fine, trim, step):
    """Settled slip a reference cycle of the ring at constant codes, loaded as in lock, and its
    drift over two spans"""
    deck, prefix = free_running_deck(ctx, (), coarse, fine, NATURAL_STOP, step, trim, divider=True,
                                     quiet=quiet_mode(ctx, coarse, trim))
    spice.run(ctx, deck, f"natural_f{fine}", reruns=())
    waves = spice.read_raw(ctx.run_dir / "free.raw")
    falls = measure.crossings(waves["time"], waves[f"v({prefix}p1)"], ctx.vdd / 2, "fall")
    slip = edge_slip_ps(falls, NATURAL_STOP - NATURAL_SPAN, NATURAL_STOP)
    early = edge_slip_ps(falls, NATURAL_STOP - 2 * NATURAL_SPAN, NATURAL_STOP - NATURAL_SPAN)
    spice.log(f"free ring at coarse {coarse} fine {fine}, divider running: {slip:+.3f} ps slow a "
              f"cycle over the last {NATURAL_SPAN * 1e9:.0f} ns, {early:+.3f} ps over the span "
              "before")
    return slip, slip - early


def free_running_frequency(ctx, stand_ins, coarse, fine, trim):
    stop = 2.6e-9
    deck, prefix = free_running_deck(ctx, stand_ins, coarse, fine, stop, STEP, trim)
    spice.run(ctx, deck, f"free_c{coarse}_f{fine}")
    waves = spice.read_raw(ctx.run_dir / "free.raw")
    edges = measure.crossings(waves["time"], waves[f"v({prefix}p1)"], ctx.vdd / 2, "rise")
    edges = edges[edges > 0.8e-9]
    frequency = measure.frequency(edges)
    spice.log(f"free-running at coarse {coarse} fine {fine}: {frequency / 1e9:.4f} GHz")
    return frequency


def calibrate(ctx, stand_ins, trim):
    """Band and fine code for the target, and the fine gain, measured on the core itself"""
    measured = {}

    def frequency(coarse, fine):
        if (coarse, fine) not in measured:
            measured[coarse, fine] = free_running_frequency(ctx, stand_ins, coarse, fine, trim)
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


def ki_setting(loop_gain, ps_per_code):
    """KI mantissa and shift nearest to a loop gain g = KI ps_per_code / LSB

    The FTL adds mantissa / 2^shift codes a code of reading.
    """
    ki = loop_gain * LSB_PS / ps_per_code
    best = None
    for shift in range(16):
        mantissa = int(round(ki * 2 ** shift))
        if 1 <= mantissa <= 31:
            error = abs(mantissa / 2 ** shift - ki)
            if best is None or error < best[2]:
                best = (mantissa, shift, error)
    if best is None:
        raise spice.SimulationError(f"KI {ki:.4g} lies outside the mantissa and shift range")
    return best[0], best[1]


def write_preset(ctx, coarse, fine, pullin, mantissa, shift, trim):
    text = (f"coarse {coarse}\nfine {fine}\npullin {pullin}\nki_mantissa {mantissa}\n"
            f"ki_shift {shift}\nsetpoint {SETPOINT_CODE}\ntrim {trim}\n")
    if multiphase(ctx):
        text += "mode 1\n"
    (ctx.run_dir / "preset.txt").write_text(text)


def preset(ctx, coarse, code_target, gain, offset_codes, pullin, loop_gain, trim):
    """Codes offset_codes slow of the set-point, and KI for the loop gain"""
    ps_per_code = TREF * gain / TARGET * 1e12
    setpoint_code = code_target + ADVANCE_PS / ps_per_code
    fine = int(round(setpoint_code + offset_codes))
    mantissa, shift = ki_setting(loop_gain, ps_per_code)
    write_preset(ctx, coarse, fine, pullin, mantissa, shift, trim)
    spice.log(f"preset coarse {coarse} fine {fine} (set-point code {setpoint_code:.1f}), "
              f"{ps_per_code:.2f} ps of e a code, KI {mantissa}/2^{shift}")
    return {"coarse": coarse, "fine": fine, "setpoint_code": setpoint_code,
            "ps_per_code": ps_per_code, "ki": mantissa / 2 ** shift, "pullin": pullin}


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
    outputs = logic_outputs(vvp)
    t_nodes = bit_nodes("tl", 8)
    q_nodes = bit_nodes("ql", 4)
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
        lines += [spice.junctions("Ninj p1 pulse 0 0 nmos_lvt l=20n nfin=24")]
    if "tdc" in stand_ins:
        lines += [f"Vt{bit} t{bit} 0 0" for bit in range(8)]
    if "divider" in stand_ins:
        lines += [f"Vq{bit} q{bit} 0 0" for bit in range(4)] + ["Rwin win_b win 1"]
        lines += ["Rdout dout 0 1meg", "Rrst rst 0 1meg"]
    return "\n".join(lines) + "\n"


def loop_deck(ctx, stand_ins, vvp, stop, step, source, probes=("p1", "p5", "pulse"),
              raw="loop.raw", quiet=None):
    deck = spice.deck_head(ctx, "* loop bench: closed loop", core_includes(ctx, stand_ins, quiet))
    deck += supplies() + source
    deck += logic_lines(ctx, stand_ins, vvp)
    prefix, core = core_instance(ctx, stand_ins, quiet)
    deck += core
    deck += "Xstub vddtree 0 clk_out stub\n"
    deck += ring_start(prefix)
    saved = " ".join(f"v({prefix}{node})" for node in probes) + " v(xstub.far) i(vdd)"

    # keep only the probes: every node of the core over the whole run would take about 8 GB
    deck += f"""
.save {saved}
.control
tran {step} {stop:.4g} 0 {step} uic
write {raw} {saved}
.endc
.end
"""
    return deck, prefix


def read_log(path):
    """Rows of the logic's own log, one per reference rising edge"""
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    columns = ["time_ps", "state", "t", "k", "r2", "f", "c", "locked", "count"]
    if not lines or lines[0].split() not in (columns, columns + ["u", "d"]):
        raise spice.SimulationError(f"{path} has no header line")
    width = len(lines[0].split())
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width or not re.fullmatch(r"[01xz]{8}", fields[2]):
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}")
        try:
            row = {"time": int(fields[0]) * 1e-12, "state": fields[1], "k": int(fields[3]),
                   "r2": int(fields[4]), "f": int(fields[5]), "c": int(fields[6]),
                   "locked": int(fields[7]), "count": int(fields[8])}
            if width == 11:
                row.update(u=int(fields[9]), d=int(fields[10]))
        except ValueError:
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}") from None
        rows.append(row)
    return rows


def pulse_start_delays(ctx, waves, prefix, pulses):
    """Start delay through the DACs of each pulse, from the run's pulse_copy and start_t"""
    names = [f"v({prefix}pulse_copy)", f"v({prefix}xtdc.start_t)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise spice.SimulationError(f"the run saved no {', '.join(missing)}")
    copies, starts = (measure.crossings(waves["time"], waves[name], ctx.vdd / 2, "rise")
                      for name in names)
    try:
        return start_delays(pulses, copies, starts)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def ring_edges(ctx, waves, prefix):
    half = ctx.vdd / 2
    time = waves["time"]
    return (measure.crossings(time, waves[f"v({prefix}pulse)"], half, "rise"),
            measure.crossings(time, waves[f"v({prefix}p5)"], half, "rise"),
            measure.crossings(time, waves[f"v({prefix}p1)"], half, "fall"))


def pulse_errors(pulses, p5_rise, p1_fall):
    """e of each pulse in ps, NaN where no ring edge pairs with it"""
    errors = []
    for pulse in pulses:
        try:
            errors.append(measure.injection_errors(p5_rise, np.array([pulse]), p1_fall,
                                                   1 / TARGET)[0] * 1e12)
        except ValueError:
            errors.append(np.nan)
    return np.array(errors)


def spur(ctx, waves, start, cycles):
    """Larger of the two reference sidebands at the far end of the stub"""
    lower, upper = measure.sidebands_dbc(waves["time"], waves["v(xstub.far)"], FREF, NDIV, start,
                                         cycles)
    spice.log(f"reference sidebands over {cycles} cycles: lower {lower:.2f} dBc, "
              f"upper {upper:.2f} dBc")
    return max(lower, upper)


def analyse_full(ctx, prefix, rows, settings):
    waves = spice.read_raw(ctx.run_dir / "loop.raw")
    time = waves["time"]
    pulses, p5_rise, p1_fall = ring_edges(ctx, waves, prefix)
    if pulses.size == 0:
        raise spice.SimulationError("no injection pulse in the run")

    # phase error at the first injection that can be paired with a ring edge
    figures = {"locked": 0, "lock_cycles": 0}
    first = pulse_errors(pulses[:4], p5_rise, p1_fall)
    if np.isfinite(first).any():
        figures["e_start_ps"] = first[np.isfinite(first)][0]

    tracking = [row for row in rows if row["state"] in ("TRACK", "LOCKED")]
    if tracking:
        codes = np.array([row["k"] for row in tracking])
        fine = np.array([row["f"] for row in tracking])
        start = measure.settled_index(codes, LOCK_LOW, LOCK_HIGH, DITHER_PERIOD)
        tail = codes.size - start
        locked = tail >= FULL_LOCK_CYCLES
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
        figures["spur_dbc"] = spur(ctx, waves, window_start, cycles)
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


def plot(ctx, prefix, rows, path, title):
    """Fine code, TDC code and e against time"""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = spice.read_raw(ctx.run_dir / "loop.raw")
    pulses, p5_rise, p1_fall = ring_edges(ctx, waves, prefix)
    errors = pulse_errors(pulses, p5_rise, p1_fall)
    paired = np.isfinite(errors)
    tracking = [row for row in rows if row["state"] != "RESET"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    axes[0].step([row["time"] * 1e9 for row in tracking], [row["f"] for row in tracking],
                 where="post")
    axes[0].set_ylabel("fine code")
    axes[1].step([row["time"] * 1e9 for row in tracking], [row["k"] for row in tracking],
                 where="post")
    axes[1].set_ylabel("TDC code")
    axes[2].plot(pulses[paired] * 1e9, errors[paired], "o", markersize=3)
    axes[2].set_ylabel("e (ps)")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"{title}, {ctx.label}, schematic")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    spice.log(f"wrote {path}")


def child_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def full_run(ctx, args, stand_ins):
    """The settling run on transistors, from preset codes with a phase error"""
    # set-up and start on the harness's bus clock (3.2 ns), INJ from the second reference rise,
    # then pull-in and restart
    start_cycles = 1 + args.pullin + 3
    stop = FIRST_RISE + (start_cycles + args.track_cycles) * TREF
    prefix = "" if stand_ins else "xcore."
    if args.analyse_only and not ctx.under_signoff:
        settings = json.loads((ctx.run_dir / "settings.txt").read_text())
    else:
        # take the trim code from the TDC fit, then measure the band, fine code and fine gain
        # on this corner's core
        if stand_ins:
            trim = model.TRIM_MID
            spice.log(f"stand-ins in the deck: trim held at code {trim}")
        else:
            fits = model.fit(ctx, NDIV, boundary=True)
            (ctx.run_dir / "fits.json").write_text(json.dumps(fits, indent=1))
            trim, boundary = trim_from_fits(fits)
            spice.log(f"trim code {trim}, fitted boundary {boundary:.2f} ps against e* "
                      f"{fits['setpoint_ps']:.2f} ps")
        coarse, code_target, gain = calibrate(ctx, stand_ins, trim)
        settings = preset(ctx, coarse, code_target, gain, args.offset_codes, args.pullin,
                          FULL_LOOP_GAIN, trim)
        settings.update(coarse=coarse, gain=gain, trim=trim)

        # run the closed loop
        vvp = harness(ctx, stand_ins)
        deck, prefix = loop_deck(ctx, stand_ins, vvp, stop, STEP, reference(FIRST_RISE))
        spice.log(f"closed loop for {stop * 1e9:.0f} ns")
        before = child_cpu()
        spice.run(ctx, deck, "loop")
        step = max(spice.step_cap((ctx.run_dir / "loop.sp").read_text()))
        settings.update(cpu=child_cpu() - before, step_ps=step * 1e12)
        (ctx.run_dir / "settings.txt").write_text(json.dumps(settings))

    rows = read_log(ctx.run_dir / "ctrl_log.txt")
    figures = analyse_full(ctx, prefix, rows, settings)
    figures["coarse"] = settings["coarse"]
    figures["kfine_mhz"] = settings["gain"] / 1e6
    figures["cpu_s_per_ns"] = settings["cpu"] / (stop * 1e9)
    figures["step_ps"] = settings["step_ps"]
    for name, value in figures.items():
        spice.figure(name, value)
    if args.plot:
        plot(ctx, prefix, rows, Path(args.plot), "closed loop on transistors")
    spice.finish(ctx)
    return 0


def lock_schedule(pullin):
    """Pulse numbers of the run in lock, the first pulse being 0

    TRACK starts at pulse pullin + 2, and the FTL first acts at the next rise, where the quiet
    period starts. The first pulse meets the ring where the pulse balances its slip, so e needs
    no pulses to get there.
    """
    quiet = pullin + 3
    phase = quiet + QUIET_CYCLES
    frequency = phase + PHASE_CYCLES
    return {"quiet": quiet, "phase": phase, "frequency": frequency,
            "last": frequency + FREQUENCY_CYCLES - 1}


def handover_time(ctx):
    """When the harness hands the logic to the reference, from the writes of preset.txt"""
    writes = sum(1 for line in (ctx.run_dir / "preset.txt").read_text().splitlines()
                 if line.split()) + EXTRA_WRITES
    return SETUP_PERIOD * (4 + 2 * writes)


def align(ctx, vvp, first_rise, e_start_ps, step=STEP, quiet=None):
    """Delay of the reference that puts the first pulse e_start_ps before the ring's natural edge

    The deck runs up to just before the first pulse. Until then the ring does not see the
    reference, so its natural edges can be carried on to the pulse.
    """
    stop = first_rise + TREF - ALIGN_LEAD
    deck, prefix = loop_deck(ctx, (), vvp, stop, step, reference(first_rise),
                             probes=("p1", "pulse_copy", "pulse"), raw="align.raw", quiet=quiet)
    spice.log(f"free ring up to the first pulse, {stop * 1e9:.2f} ns")
    spice.run(ctx, deck, "align", reruns=())
    waves = spice.read_raw(ctx.run_dir / "align.raw")
    time = waves["time"]
    half = ctx.vdd / 2

    # the logic must have entered INJ on the planned rise
    rows = read_log(ctx.run_dir / "ctrl_log.txt")
    states = [row["state"] for row in rows if row["time"] > first_rise]
    if not states or states[0] != "INJ":
        raise spice.SimulationError(f"the logic did not enter INJ on the rise at "
                                    f"{first_rise * 1e9:.2f} ns (states {states})")
    if measure.crossings(time, waves[f"v({prefix}pulse)"], half, "rise").size:
        raise spice.SimulationError("a pulse came before the planned first pulse")
    copies = measure.crossings(time, waves[f"v({prefix}pulse_copy)"], half, "rise")
    copies = copies[copies > first_rise]
    if copies.size != 1:
        raise spice.SimulationError(f"{copies.size} pulse_copy edges after the INJ rise, not 1")

    # carry the natural p1 edges on to the first pulse
    falls = measure.crossings(time, waves[f"v({prefix}p1)"], half, "fall")
    falls = falls[falls > stop - ALIGN_SPAN]
    period = float(np.mean(measure.periods(falls)))
    pulse = copies[0] + TREF
    target = pulse + e_start_ps * 1e-12
    natural = falls[-1] + period * np.round((target - falls[-1]) / period)
    delay = natural - target
    spice.log(f"ring period {period * 1e12:.2f} ps before the first pulse; reference delayed "
              f"{delay * 1e12:.1f} ps for e = {e_start_ps:.1f} ps")
    return delay, pulse + delay


def pulse_rows(rows, pulses):
    """The logic's row at the rise that makes each pulse"""
    times = np.array([row["time"] for row in rows])
    found = []
    for pulse in pulses:
        index = int(np.argmin(np.abs(times - pulse)))
        if abs(times[index] - pulse) > 0.1e-9:
            raise spice.SimulationError(f"no logic row at the pulse at {pulse * 1e9:.3f} ns")
        found.append(rows[index])
    return found


def count_errors(counts):
    """Cycles that do not hold exactly one divided edge, after the count first shows"""
    counts = np.asarray(counts)
    shown = np.flatnonzero(counts != 0)
    if shown.size == 0 or shown[0] > COUNT_LATENCY:
        return len(counts)
    return int(np.sum(counts[shown[0]:] != 1))


def phase_corrected(deviation, step_ps):
    """e moved with the step by at least half of it, and came back to half of that"""
    sign = np.sign(step_ps)
    return bool(sign * deviation[0] > abs(step_ps) / 2
                and sign * deviation[-1] < sign * deviation[0] / 2)


def frequency_corrected(deviation, sign, integrator_before, integrator_after):
    """e moved the way of the step (sign 1 towards slow) and ended at least TURN_BACK_PS back
    from its peak, while the FTL's integrator moved at least INTEGRATOR_MOVE_CODES the other way
    (a lower code is faster)"""
    turned = sign * np.asarray(deviation, dtype=float)
    if turned.size < 2 or not np.all(np.isfinite(turned)):
        raise ValueError("the frequency response needs two or more finite cycles")
    if not (np.isfinite(integrator_before) and np.isfinite(integrator_after)):
        raise ValueError("the integrator holds NaN")
    return bool(turned.max() > 0 and turned.max() - turned[-1] >= TURN_BACK_PS
                and sign * (integrator_after - integrator_before) <= -INTEGRATOR_MOVE_CODES)


def boundary_from_readings(errors, readings, dither, dither_step, taps, delays=None):
    """Set-point boundary over the dither, in e, that the TDC's readings show

    A reading k means that e less the dither's delay (u dither steps) lies between the boundary
    plus tap k - 1 and the boundary plus tap k (taps against tap 1, tap -1 and tap 8 open). The
    boundary is the middle of the span that every reading allows, or of the overlap where they
    disagree by less than a dither step, moved to the middle of the dither's eight steps.
    Readings that disagree by more, as a wrong dither step or order makes them, are refused.

    With delays, each pulse's start delay through the DACs as measured (ps), the dither's delay
    is the measured one, placed on the fitted line at the mean code of the readings.
    """
    errors = np.asarray(errors, dtype=float)
    readings = np.asarray(readings)
    dither = np.asarray(dither)
    taps = np.asarray(taps, dtype=float)
    if not errors.size or errors.shape != readings.shape or errors.shape != dither.shape:
        raise ValueError("errors, readings and dither codes must pair, at least one of each")
    if delays is not None:
        delays = paired_delays(delays, errors.shape)
    if not np.all(np.isfinite(errors)) or taps.shape != (8,) or not np.all(np.isfinite(taps)):
        raise ValueError("errors and the eight taps must be finite")
    if np.any(np.diff(taps) <= 0):
        raise ValueError("the taps must rise")
    if np.any((readings < 0) | (readings > 8)) or np.any((dither < 0) | (dither > 7)):
        raise ValueError("a reading lies outside 0 to 8 or a dither code outside 0 to 7")
    if not dither_step > 0:
        raise ValueError(f"the dither step must be positive, not {dither_step}")
    offsets = dither * dither_step
    if delays is not None:
        offsets = delays - delays.mean() + dither.mean() * dither_step
    held = errors - offsets
    edges = np.concatenate([[-np.inf], taps, [np.inf]])
    low = np.max(held - edges[readings.astype(int) + 1])
    high = np.min(held - edges[readings.astype(int)])
    if not (np.isfinite(low) and np.isfinite(high)):
        raise ValueError("every reading is 0 or 8, so no boundary is bracketed")
    if low - high > dither_step:
        raise ValueError(f"the readings disagree by {low - high:.2f} ps, more than a dither step")
    return float(0.5 * (low + high) + (DITHER_PERIOD - 1) / 2 * dither_step)


def paired_delays(delays, shape):
    """Measured start delays as an array, refused unless finite and one a pulse"""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != shape or not np.all(np.isfinite(delays)):
        raise ValueError("the start delays must be finite and pair with the readings")
    return delays


def start_delays(pulses, copies, starts):
    """Delay of each pulse's start edge through the dither and trim DACs, in ps: from the
    pulse_copy rise within PAIR_WINDOW of the pulse to the next start_t rise"""
    pulses, copies, starts = (np.asarray(values, dtype=float) for values in (pulses, copies, starts))
    delays = []
    for pulse in pulses:
        near = copies[np.abs(copies - pulse) < PAIR_WINDOW]
        if near.size != 1:
            raise ValueError(f"{near.size} pulse_copy rises by the pulse at {pulse * 1e9:.4f} ns")
        later = starts[(starts > near[0]) & (starts < near[0] + START_WINDOW)]
        if not later.size:
            raise ValueError(f"no start_t rise after the pulse at {pulse * 1e9:.4f} ns")
        delays.append((later[0] - near[0]) * 1e12)
    return np.array(delays)


def dither_deviation(delays, dither, dither_step):
    """Largest departure, with its sign, of the measured start delays from the fitted dither
    line through their mean (ps)"""
    dither = np.asarray(dither, dtype=float)
    delays = paired_delays(delays, dither.shape)
    if np.unique(dither).size < 2 or not dither_step > 0:
        raise ValueError("two dither codes and a positive step are needed")
    deviation = delays - delays.mean() - (dither - dither.mean()) * dither_step
    return measure.worst(deviation, "abs")


def quiet_slips(falls, pulses, first, stop):
    """Slip of the ring a reference cycle from its edges between each pulse of first to stop and
    the next one"""
    slips = []
    for index in range(first, stop):
        slips.append(edge_slip_ps(falls, pulses[index] + SLIP_AFTER_PULSE,
                                  pulses[index + 1] - SLIP_BEFORE_PULSE))
    return np.array(slips)


def fit_code(fits, coarse, slip_ps):
    """Fine code, a real number, at which the DCO fit's ring runs slip_ps slow a cycle at band
    coarse, the fitted period being linear in the fine code"""
    middle = float(fit_slip_ps(fits, coarse, 64))
    slope = float(fit_slip_ps(fits, coarse, 65)) - middle
    if not slope > 0:
        raise spice.SimulationError(f"the DCO fit does not slow with the fine code at band {coarse}")
    return 64 + (slip_ps - middle) / slope


def fit_slip_ps(fits, coarse, fine):
    """Slip a reference cycle that the DCO fit gives at the codes"""
    fine = np.asarray(fine, dtype=float)
    return NDIV * model.period_ps(fits, np.full(fine.shape, float(coarse)), fine) - model.TREF_PS


def ftl_rows(path, rows):
    """The FTL log's integrator (in codes) and its raw value at each logic row"""
    ftl = model.read_ftl_log(path)
    found = []
    for row in rows:
        key = int(round(row["time"] * 1e12))
        if key not in ftl:
            raise spice.SimulationError(f"the FTL log has no row for the edge at {key} ps")
        found.append(ftl[key][0])
    return np.array(found)


def analyse_lock(ctx, prefix, rows, plan, first_pulse, fits, lock):
    """Figures of the run in lock, on the schematic, and the state at the phase step"""
    waves = spice.read_raw(ctx.run_dir / "loop.raw")
    pulses, p5_rise, p1_fall = ring_edges(ctx, waves, prefix)
    last = plan["last"]
    if pulses.size < last + 1:
        raise spice.SimulationError(f"{pulses.size} pulses in the run, not {last + 1}")
    if abs(pulses[0] - first_pulse) > 20e-12:
        raise spice.SimulationError(f"first pulse at {pulses[0] * 1e9:.4f} ns, planned at "
                                    f"{first_pulse * 1e9:.4f} ns")
    errors = pulse_errors(pulses[:last + 1], p5_rise, p1_fall)
    if not np.isfinite(errors).all():
        unpaired = np.flatnonzero(~np.isfinite(errors))
        raise spice.SimulationError(f"no ring edge pairs with pulses {unpaired}")
    logged = pulse_rows(rows, pulses[:last + 1])
    readings = np.array([row["k"] for row in logged[1:]] + [np.nan])
    fine = np.array([row["f"] for row in logged])
    dither = np.array([row["u"] for row in logged])
    integrator = ftl_rows(ctx.run_dir / "ftl_log.txt", logged)
    starts = pulse_start_delays(ctx, waves, prefix, pulses[:last + 1])
    spice.log("pulse  e (ps)  reading  u  start (ps)  fine  integrator  state")
    for number, (error, row) in enumerate(zip(errors, logged)):
        spice.log(f"{number:5d} {error:7.2f} {readings[number]:8.0f} {row['u']:2d} "
                  f"{starts[number]:10.2f} {row['f']:5d} {integrator[number]:11.3f}  {row['state']}")

    # measure the undisturbed dither period
    quiet = slice(plan["quiet"], plan["phase"])
    start = pulses[plan["quiet"] - 1] + 0.4e-9
    stop = start + QUIET_CYCLES * TREF
    figures = {
        "spur_dbc": spur(ctx, waves, start, QUIET_CYCLES),
        "power_mw": measure.mean_power(waves["time"], waves["i(vdd)"], ctx.vdd, start, stop) * 1e3,
        "e_min_ps": errors[quiet].min(),
        "e_max_ps": errors[quiet].max(),
        "e_start_ps": errors[0],
    }
    mean_reading = measure.dither_means(readings[quiet], QUIET_CYCLES)[0]
    figures["count_errors"] = count_errors([row["count"] for row in logged])
    states = {row["state"] for row in logged[plan["quiet"]:]}
    figures["mean_reading"] = mean_reading
    reference_e = errors[quiet].mean()

    # the quiet period's slip and boundary against the block fits at the same codes
    slips = quiet_slips(p1_fall, pulses, plan["quiet"], plan["phase"])
    fitted = fit_slip_ps(fits, lock["coarse"], fine[quiet])
    figures["quiet_slip_ps"] = float(slips.mean())
    figures["quiet_slip_error_ps"] = float(np.mean(slips - fitted))
    if "period_coefficients_dco_deck" in fits:
        deck = dict(fits, period_coefficients=fits["period_coefficients_dco_deck"])
        figures["quiet_slip_error_dco_deck_ps"] = float(np.mean(
            slips - fit_slip_ps(deck, lock["coarse"], fine[quiet])))
    spice.log(f"quiet period: ring {slips.mean():+.3f} ps slow a cycle against {fitted.mean():+.3f} "
              f"ps from the DCO fit at the same codes")

    # Readings that no boundary explains leave the boundary's figures out, so their row fails
    # while the others are still printed.
    try:
        boundary = boundary_from_readings(errors[quiet], readings[quiet], dither[quiet],
                                          fits["dither_step_ps"], fits["taps_ps"])
        figures["quiet_boundary_ps"] = boundary
        figures["quiet_boundary_error_ps"] = boundary - lock["boundary_ps"]
        spice.log(f"quiet period: boundary {boundary:.2f} ps against {lock['boundary_ps']:.2f} ps "
                  f"from the TDC fit")
    except ValueError as error:
        spice.log(f"quiet period: no boundary from the readings ({error})")

    # the dither as the quiet period's start edges met it, against the fitted step
    figures["quiet_dither_deviation_ps"] = dither_deviation(starts[quiet], dither[quiet],
                                                            fits["dither_step_ps"])
    try:
        measured = boundary_from_readings(errors[quiet], readings[quiet], dither[quiet],
                                          fits["dither_step_ps"], fits["taps_ps"],
                                          delays=starts[quiet])
        figures["quiet_boundary_start_error_ps"] = measured - lock["boundary_ps"]
        spice.log(f"quiet period: boundary {measured:.2f} ps with the start delays as measured")
    except ValueError as error:
        spice.log(f"quiet period: no boundary from the measured start delays ({error})")

    # take each response against the undisturbed mean
    phase = errors[plan["phase"]:plan["phase"] + PHASE_CYCLES] - reference_e
    frequency = errors[plan["frequency"]:last + 1] - reference_e
    before, after = integrator[plan["frequency"]], integrator[last]
    phase_right = phase_corrected(phase, lock["phase_step_ps"])
    frequency_right = frequency_corrected(frequency, 1.0, before, after)
    spice.log(f"phase step: e moved {phase[0]:+.2f} ps and came back to {phase[-1]:+.2f} ps")
    spice.log(f"frequency step: e rose to {frequency.max():+.2f} ps and came back to "
              f"{frequency[-1]:+.2f} ps, integrator {before:.3f} to {after:.3f} codes")
    figures["integrator_move_codes"] = after - before
    held = (figures["count_errors"] == 0 and states <= {"TRACK", "LOCKED"}
            and LOCK_LOW <= mean_reading <= LOCK_HIGH)
    figures["transistors_locked"] = int(held and phase_right and frequency_right)
    responses = {"phase": phase, "frequency": frequency, "e_before": reference_e,
                 "errors": errors, "fine": fine, "integrator": integrator}
    step = plan["phase"]
    state = {"e_ps": float(errors[step]), "fine": int(fine[step]), "dither": int(dither[step]),
             "integrator": int(round(integrator[step] * 2 ** model.INTEGRATOR_FRACTION)),
             "e_lead_ps": float(errors[step - state_lead(plan)])}
    return figures, responses, state


def gain_codes(fits):
    """KI that gain normalisation sets from the counts at fine codes 16 and 112 of the DCO fit"""
    coarse = int(fits["coarse"])
    counts = [gain.window_count(1e12 / float(model.period_ps(fits, coarse, code)),
                                gain.GAIN_CYCLES, FREF) for code in gain.GAIN_CODES]
    target = gain.reset_gain_target()
    try:
        mantissa, shift = gain.ki_setting(target, NDIV, counts[0] - counts[1])
    except gain.GainError as error:
        raise spice.SimulationError(str(error)) from None
    spice.log(f"gain counts {counts[0]} and {counts[1]} at band {coarse} (D {counts[0] - counts[1]}), "
              f"GAIN_TARGET {target}: KI {mantissa}/2^{shift}")
    return {"gain_target": target, "gain_difference": counts[0] - counts[1],
            "ki_mantissa": mantissa, "ki_shift": shift}


def settling_run(ctx, fits, codes):
    """The model's settling run from preset codes with a phase error; its figures and the cycle
    of its first pulse"""
    coarse = int(fits["coarse"])
    lock_fine = fit_code(fits, coarse, ADVANCE_PS)
    scenario = {"ndiv": NDIV, "cycles": SETTLE_CYCLES, "start": "lock",
                "e_start_ps": SETTLE_E_START_PS, "pullin": SETTLE_PULLIN,
                "tdc_boundary_ps": fits["boundary_mid_ps"],
                "codes": {"coarse": coarse, "fine": int(round(lock_fine + SETTLE_OFFSET_CODES)),
                          "ki_mantissa": codes["ki_mantissa"], "ki_shift": codes["ki_shift"],
                          "trim": codes["trim"]}}
    table = model.run(ctx, fits, scenario, folder="model_settle")
    first = first_pulse_cycle(table)
    readings = np.asarray(table["code"])[first:]
    settled = measure.settled_index(readings, LOCK_LOW, LOCK_HIGH, DITHER_PERIOD)
    time = np.asarray(table["time_ns"])[first:]
    figures = {"model_locked": int(table["locked"][-1] == 1 and settled < readings.size)}
    if settled < readings.size:
        figures["settle_ns"] = time[settled] - time[0]
    fine = np.asarray(table["fine"])[-DITHER_PERIOD:]
    spice.log(f"model settling run: e from {table['e_ps'][first]:.1f} ps, settled after "
              f"{settled} cycles, fine code {scenario['codes']['fine']} to {fine.mean():.1f}")
    return figures, int(table["cycle"][first])


def first_pulse_cycle(table):
    """Index of the model's first pulse: the cycle after the one that enters INJ"""
    states = list(table["state"])
    if "INJ" not in states:
        raise spice.SimulationError("the model run never entered INJ")
    return states.index("INJ") + 1


def state_lead(plan):
    """Pulses that the model runs before the phase step: a whole number of dither periods short
    of the transistor run's, so the dither comes to the step at the same phase, and at least
    three, so the FTL acts before the step as it does on transistors"""
    lead = plan["phase"] % DITHER_PERIOD
    return lead + DITHER_PERIOD if lead < 3 else lead


def model_scenario(fits, codes, state, plan, first, phase_size_ps, frequency_step_ps):
    """The model's run of both steps from the transistor run's state at the phase step, first
    being the model's cycle of its first pulse"""
    step = first + state_lead(plan)
    later = plan["frequency"] - plan["phase"]
    return {"ndiv": NDIV, "cycles": step + plan["last"] - plan["phase"] + 2, "start": "lock",
            "e_start_ps": state["e_lead_ps"], "pullin": LOCK_PULLIN,
            "tdc_boundary_ps": fits["boundary_mid_ps"],
            "codes": {"coarse": codes["coarse"], "fine": state["fine"], "trim": codes["trim"],
                      "ki_mantissa": codes["ki_mantissa"], "ki_shift": codes["ki_shift"]},
            "ftl_state": {"rise": step, "integrator": state["integrator"]},
            "stimulus": [{"kind": "phase_step", "cycle": step, "size_ps": -phase_size_ps},
                         {"kind": "frequency_step", "cycle": step + later - 1,
                          "size_ps": -frequency_step_ps}]}


def model_steps(ctx, fits, codes, state, plan, first_cycle, reference_e, phase_step_ps,
                frequency_step_ps):
    """e of the model at each pulse after each step, from the transistor run's state at the step

    Only state is copied: the codes, the FTL's integrator with its fraction (loaded just after the
    step's rise), the dither phase (by the number of pulses before the step) and e at the step.
    The model's own pulses before the step leave e where its own fits put it, so a first run
    measures that e and a second one moves the phase step by the difference. Both responses are
    taken against the transistor run's quiet mean, from which the model starts. first_cycle is
    the model's cycle of its first pulse, as the settling run, with as many writes, found it.
    """
    lead = state_lead(plan)
    loaded = state["integrator"] / 2 ** model.INTEGRATOR_FRACTION
    scenario = model_scenario(fits, codes, state, plan, first_cycle, phase_step_ps,
                              frequency_step_ps)
    table = model.run(ctx, fits, scenario, folder="model_probe")
    first = first_pulse_cycle(table)
    if int(table["cycle"][first]) != first_cycle:
        raise spice.SimulationError(f"the model's first pulse came at cycle "
                                    f"{table['cycle'][first]}, not {first_cycle}")
    if abs(table["integrator"][first + lead] - loaded) > 1e-6:
        raise spice.SimulationError(f"the model's integrator read {table['integrator'][first + lead]:.5f} "
                                    f"codes at the step, not the {loaded:.5f} loaded")
    shift = state["e_ps"] - float(table["e_ps"][first + lead])
    scenario = model_scenario(fits, codes, state, plan, first_cycle, phase_step_ps + shift,
                              frequency_step_ps)
    spice.log(f"model run from the transistor run's state at the phase step: fine {state['fine']}, "
              f"integrator {loaded:.4f}, dither "
              f"{state['dither']}, e {state['e_ps']:+.2f} ps (its own pulses put e "
              f"{-shift:+.2f} ps from there)")
    table = model.run(ctx, fits, scenario, folder="model_steps")
    first = first_pulse_cycle(table)
    count = plan["last"] - plan["phase"] + 1
    errors = np.asarray(table["e_ps"])[first + lead:first + lead + count]
    if errors.size != count:
        raise spice.SimulationError("the model's run from the step is too short")
    if abs(errors[0] - state["e_ps"]) > 0.05:
        raise spice.SimulationError(f"the model met the step at e = {errors[0]:.2f} ps, not "
                                    f"{state['e_ps']:.2f} ps")
    if int(table["u"][first + lead]) != state["dither"]:
        raise spice.SimulationError(f"the model's dither reached the step at {table['u'][first + lead]}, "
                                    f"not {state['dither']}")
    readings = np.asarray(table["code"])[first + lead:first + lead + count]
    fine = np.asarray(table["fine"])[first + lead:first + lead + count]
    integrator = np.asarray(table["integrator"])[first + lead:first + lead + count]
    spice.log("model pulse  e (ps)  reading  fine  integrator")
    for number, values in enumerate(zip(errors, readings, fine, integrator)):
        spice.log(f"{number + plan['phase']:11d} {values[0]:7.2f} {values[1]:8.0f} "
                  f"{values[2]:5.0f} {values[3]:11.3f}")
    deviation = errors - reference_e
    return {"phase": deviation[:PHASE_CYCLES], "frequency": deviation[PHASE_CYCLES:]}


def stopped_on_step(ctx, stem):
    """True when the last run of stem stopped on a too-small time step"""
    path = ctx.run_dir / f"{stem}.log"
    return path.exists() and spice.stopped_on_step(path.read_text(errors="replace"))


def refit_band(coefficients, coarse, fine, slip_ps, slope_ps):
    """Period coefficients whose line at band coarse gives slip_ps a cycle at fine code fine and
    slope_ps more a code, the other bands moved with it"""
    coefficients = [float(value) for value in coefficients]
    period = (model.TREF_PS + slip_ps) / NDIV
    gain_ps = slope_ps / NDIV
    coefficients[3] = gain_ps - coefficients[4] * coarse
    coefficients[0] = (period - gain_ps * fine - coefficients[1] * coarse
                       - coefficients[2] * coarse ** 2)
    return coefficients


def band_line(ctx, fits, codes, step, figures):
    """Slip at a probe code and its slope a code at the lock band: the slip from a settled free
    run at the code where the DCO fit puts A(e*) of slip, the slope from the fit there"""
    coarse = codes["coarse"]
    probe = int(np.clip(round(fit_code(fits, coarse, ADVANCE_PS)), 0, model.CODES - 1))
    before = child_cpu()
    try:
        slip, drift = natural_slip(ctx, coarse, probe, codes["trim"], step)
    finally:
        figures["natural_cpu_s"] = figures.get("natural_cpu_s", 0.0) + child_cpu() - before
    slope = float(fit_slip_ps(fits, coarse, probe + 1) - fit_slip_ps(fits, coarse, probe))
    figures["natural_drift_ps"] = drift
    figures["dco_fit_slip_error_ps"] = float(fit_slip_ps(fits, coarse, probe)) - slip
    return probe, slip, slope


def lock_codes(ctx, fits, codes, step, figures):
    """Fine code and start e of the run in lock, from the settled free run of the ring

    The integer code nearest A(e*) of slip on the line through the free run is taken, and e starts
    where the injection fit's A(e) equals the slip that code's rounding leaves, so the first pulse
    meets the ring in balance. The model's DCO fit is moved at the band to the same line.
    """
    coarse = codes["coarse"]
    probe, slip, slope = band_line(ctx, fits, codes, step, figures)
    fine = probe + int(round((ADVANCE_PS - slip) / slope))
    if not 0 <= fine < model.CODES:
        raise spice.SimulationError(f"the lock lies at fine code {fine}")
    left = slip + (fine - probe) * slope
    refit = refit_band(fits["period_coefficients"], coarse, probe, slip, slope)
    spice.log(f"free run at band {coarse}: {slip:+.2f} ps slow a cycle at fine {probe}, where the "
              f"DCO fit said {slip + figures['dco_fit_slip_error_ps']:+.2f} ps; {slope:.3f} ps a "
              "code from the fit")
    parameters = (fits["slope"], fits["knee"], fits["centre"])
    e_start, _ = model.setpoint_from_fit(parameters, fits["cut_ps"], target_ps=left)
    spice.log(f"fine code {fine} ({fine - probe:+d} from the DCO fit's {probe}) leaves the ring "
              f"{left:+.2f} ps slow a cycle, which A(e) takes up at e = {e_start:.2f} ps")
    figures["fine_offset_codes"] = fine - probe
    return dict(codes, fine=fine, slip_ps=left, e_start_ps=e_start, period_coefficients=refit)


def run_in_lock(ctx, fits, codes, plan, vvp, step, figures):
    """Free ring, alignment and the transistor run in lock at one step cap

    Returns the time of the first pulse, the core's prefix and the codes of the run. The CPU
    seconds of every run, stopped or not, add up in figures.
    """
    lock = lock_codes(ctx, fits, codes, step, figures)
    write_preset(ctx, lock["coarse"], lock["fine"], LOCK_PULLIN, lock["ki_mantissa"],
                 lock["ki_shift"], lock["trim"])
    spice.log(f"lock codes: coarse {lock['coarse']} fine {lock['fine']} trim {lock['trim']}, "
              f"KI {lock['ki_mantissa']}/2^{lock['ki_shift']}, step cap {step}")
    first_rise = handover_time(ctx) + RISE_AFTER_SETUP
    quiet = quiet_mode(ctx, lock["coarse"], lock["trim"])

    # put the ring's edge at the first pulse, then run in lock with the two steps
    before = child_cpu()
    try:
        delay, first_pulse = align(ctx, vvp, first_rise, lock["e_start_ps"], step, quiet)
    finally:
        figures["align_cpu_s"] = figures.get("align_cpu_s", 0.0) + child_cpu() - before
    start = first_rise + delay
    source_rise = start + TREF * (1 + np.arange(plan["last"] + 1))
    ratio = lock["frequency_step_ps"] * 1e-12 / TREF
    phase_step = (source_rise[plan["phase"]] - 3e-9, lock["phase_step_ps"] * 1e-12)
    frequency_step = (source_rise[plan["frequency"] - 1] - lock["phase_step_ps"] * 1e-12, ratio)
    stop = first_pulse + plan["last"] * TREF + 0.1e-9
    source = reference(start, phase_step, frequency_step)
    deck, prefix = loop_deck(ctx, (), vvp, stop, step, source, quiet=quiet,
                             probes=("p1", "p5", "pulse", "pulse_copy", "xtdc.start_t"))
    spice.log(f"transistor run in lock for {stop * 1e9:.1f} ns: phase step of "
              f"{lock['phase_step_ps']:.2f} ps at pulse {plan['phase']}, frequency step of "
              f"{lock['frequency_step_ps']:.2f} ps a cycle at pulse {plan['frequency']}")
    before = child_cpu()
    try:
        spice.run(ctx, deck, "loop", reruns=())
    finally:
        figures["transistor_cpu_s"] = figures.get("transistor_cpu_s", 0.0) + child_cpu() - before
    return first_pulse, prefix, lock


def two_runs(ctx, args):
    figures = {}
    again = args.analyse_only and not ctx.under_signoff

    # fit the blocks, then take the trim code and KI from the fits as the logic would set them
    before = child_cpu()
    if again:
        fits = json.loads((ctx.run_dir / "fits.json").read_text())
    else:
        fits = model.fit(ctx, NDIV, boundary=True)
    figures["fits_cpu_s"] = child_cpu() - before
    (ctx.run_dir / "fits.json").write_text(json.dumps(fits, indent=1))
    model.print_fits(fits)
    trim, boundary = trim_from_fits(fits)
    codes = dict(gain_codes(fits), coarse=int(fits["coarse"]), trim=trim, boundary_ps=boundary,
                 phase_step_ps=max(PHASE_STEP_MIN_PS, PHASE_STEP_LSB * fits["lsb_ps"]),
                 frequency_step_ps=FREQUENCY_STEP_CODES * fits["ps_per_code"])
    spice.log(f"trim code {trim}: fitted boundary {boundary:.2f} ps against e* "
              f"{fits['setpoint_ps']:.2f} ps ({fits['boundary_mid_ps']:.2f} ps at mid code)")
    figures.update(trim_code=trim, fit_boundary_ps=boundary, ki=codes["ki_mantissa"] / 2 ** codes["ki_shift"],
                   gain_target=codes["gain_target"])

    # Run the free ring, the alignment and the run in lock at one step cap. A run that stops on a
    # too-small time step starts all three again at a smaller cap, because the ring's period, and
    # so the edge that the first pulse meets, moves with the cap.
    plan = lock_schedule(LOCK_PULLIN)
    vvp = harness(ctx, ())
    caps = () if again else (1.0,) + spice.RERUN_CAPS
    if again:
        kept = json.loads((ctx.run_dir / "lock.json").read_text())
        first_pulse, prefix, lock = kept["first_pulse"], kept["prefix"], kept["lock"]
        figures.update(kept["figures"])
    for attempt, factor in enumerate(caps):
        step = f"{LOCK_STEP_PS * factor:.4g}p"
        try:
            first_pulse, prefix, lock = run_in_lock(ctx, fits, codes, plan, vvp, step, figures)
            break
        except spice.SimulationError:
            stems = sorted(path.stem for path in ctx.run_dir.glob("natural_f*.log")
                           if "_stopped" not in path.stem) + ["align", "loop"]
            stem = next((name for name in stems if stopped_on_step(ctx, name)), None)
            if stem is None or attempt == len(caps) - 1:
                raise
            (ctx.run_dir / f"{stem}.log").rename(ctx.run_dir / f"{stem}_stopped{attempt + 1}.log")
            spice.log(f"{stem} stopped on a too-small time step; running the free ring, the "
                      f"alignment and the run in lock again at {LOCK_STEP_PS * caps[attempt + 1]:.3g} ps")
    (ctx.run_dir / "lock.json").write_text(json.dumps(
        {"first_pulse": first_pulse, "prefix": prefix, "lock": lock, "figures": figures}))

    # move the model's DCO fit at the band to the free run, then settle the model from a phase error
    fits = dict(fits, period_coefficients=lock["period_coefficients"],
                period_coefficients_dco_deck=fits["period_coefficients"])
    (ctx.run_dir / "fits_refit.json").write_text(json.dumps(fits, indent=1))
    before = child_cpu()
    settled, first_cycle = settling_run(ctx, fits, codes)
    figures.update(settled)
    model_cpu = child_cpu() - before
    step = max(spice.step_cap((ctx.run_dir / "loop.sp").read_text()))
    rows = read_log(ctx.run_dir / "ctrl_log.txt")
    measured, responses, state = analyse_lock(ctx, prefix, rows, plan, first_pulse, fits, lock)
    figures.update(measured)
    figures["step_ps"] = step * 1e12
    figures["phase_step_ps"] = lock["phase_step_ps"]
    figures["frequency_step_ps"] = lock["frequency_step_ps"]
    saved = {key: np.asarray(value).tolist() for key, value in responses.items()}

    # run the same steps from the same state in the model
    before = child_cpu()
    predicted = model_steps(ctx, fits, lock, state, plan, first_cycle, responses["e_before"],
                            lock["phase_step_ps"], lock["frequency_step_ps"])
    figures["model_cpu_s"] = model_cpu + child_cpu() - before
    saved.update({f"model_{key}": value.tolist() for key, value in predicted.items()})
    phase_error = measure.step_error_pct(responses["phase"], predicted["phase"],
                                         lock["phase_step_ps"])
    frequency_error = measure.step_error_pct(responses["frequency"], predicted["frequency"],
                                             lock["frequency_step_ps"])
    figures.update(phase_error_pct=phase_error, frequency_error_pct=frequency_error,
                   model_error_pct=max(phase_error, frequency_error),
                   locked=int(figures["model_locked"] and figures["transistors_locked"]))
    (ctx.run_dir / "responses.json").write_text(json.dumps(saved, indent=1))
    figures["bench_cpu_s"] = sum(figures[name] for name in (
        "fits_cpu_s", "natural_cpu_s", "align_cpu_s", "transistor_cpu_s", "model_cpu_s"))
    for name, value in figures.items():
        spice.figure(name, value)
    if args.plot:
        plot(ctx, prefix, rows, Path(args.plot), "transistor run in lock")
    spice.finish(ctx)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="closed-loop bench")
    parser.add_argument("--full", action="store_true",
                        help="the whole settling run on transistors instead of the two runs")
    parser.add_argument("--stand-in", default="",
                        help="with --full: blocks replaced by behavioural stand-ins")
    parser.add_argument("--track-cycles", type=int, default=36)
    parser.add_argument("--pullin", type=int, default=3)
    parser.add_argument("--offset-codes", type=float, default=3.0)
    parser.add_argument("--plot", help="while designing: write a PNG of the transistor run")
    parser.add_argument("--analyse-only", action="store_true",
                        help="while designing: measure the last transistor run in the run folder "
                             "again, and run the model again")
    parser.add_argument("--multi", action="store_true",
                        help="multiphase injection, in the two runs only")
    args, rest = parser.parse_known_args(argv)
    full = args.full or float(os.environ.get("SIGNOFF_FULL") or 0) != 0
    stand_ins = tuple(name for name in args.stand_in.split(",") if name)
    unknown = set(stand_ins) - set(BLOCK_PREFIXES)
    if unknown:
        parser.error(f"unknown blocks {sorted(unknown)}")
    if stand_ins and not full:
        parser.error("stand-ins run with --full only")

    if args.multi and full:
        parser.error("multiphase injection runs in the two runs only")

    ctx = spice.context(rest, cells=cells_for(stand_ins), kit_cells=KIT_CELLS, name="loop")
    if args.multi:
        ctx.extra["injection_mode"] = 1
        spice.log("multiphase injection in the fits and in the run in lock")
    if full:
        spice.log(f"full loop bench at {ctx.label}, stand-ins: {', '.join(stand_ins) or 'none'}")
        return full_run(ctx, args, stand_ins)
    return two_runs(ctx, args)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
