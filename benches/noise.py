#!/usr/bin/env python3
"""Noise budget bench"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import injection  # noqa: E402
from ringinject import measure, model, plots, spice  # noqa: E402

CELLS = injection.CELLS
KIT_CELLS = injection.KIT_CELLS
FREF = model.FREF
TREF = 1 / FREF
NDIV = 16
CARRIER = NDIV * FREF
BAND = (10e3, 100e6)
NODES = 5
PLOT = spice.ROOT / "doc" / "img" / "noise_by_source.png"

# Kicks on p1, each a triangle of KICK_WIDTH, walking once over a period. Each comes
# KICK_SPACING + 1/KICKS periods after the last, and its shift is read from SETTLE periods after
# it to GUARD periods before the next. 0.2 fC moves an edge by at most about 0.5 ps at tt. Kicks of
# 0.1 fC gave the same ISF rms within 0.4 %, and kicks three periods apart at a 1.25 ps step
# the same ISF within 1 % of its rms.
KICKS = 30
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
KICK_SPACING = 2
SETTLE = 1.25
GUARD = 0.2
RUN_IN = 1.0e-9
ISF_STEP = "1.5p"

# .noise at BIAS_POINTS instants of one period, flicker read at FLICKER_HZ
BIAS_POINTS = 30
NOISE_SWEEP = "dec 2 1e4 1e10"
FLICKER_HZ = 1e4
FLICKER_CHECK_HZ = 1e6

# Loop numbers that this bench does not measure. LOOP_GAIN is the model bench's loop_gain at tt,
# N = 16, with GAIN_TARGET 1050 and the reading registered before the FTL (run
# build/runs/lead_model_tt_16), and GAIN_SPREAD its range over that run and ff, N = 16 and ss,
# N = 13. GAIN_TARGET is now 1260 for one cycle of FTL latency, where the model bench gave
# loop_gain 0.0368 at tt, N = 16 (schematic, run build/signoff/ringinject.sim.model/spec/model/
# tt_ndiv_16). LSB_PS is the LSB that the FTL sees at tt, N = 16 (sign-off run at commit deff84f).
LOOP_GAIN = 0.0408
LSB_PS = 3.75
GAIN_SPREAD = (0.0294, 0.0408)
DITHER_STEPS = 8
DITHER_SPAN = 7 / 8

# The deterministic wander is not simulated here. It is the fine code's two-code limit cycle
# that the transistor loop run at tt showed before the TDC dither was added.
WANDER_PS = 0.84
WANDER_SOURCE = ("transistor loop run at tt before the TDC dither: the fine code cycled between "
                 "two codes about every ten reference cycles, a 25 MHz wander of +-1.1 ps")

DEVICE_GROUPS = (
    ("ring NMOS", r"xstage\d\.n2$"),
    ("ring PMOS", r"xstage\d\.n1$"),
    ("header", r"xheader\."),
    ("loads and coarse bank", r"xstage\d\.n([3-9]|10)$"),
    ("fine bank", r"xfine\."),
)


# ------------------------------------------------------------------ measurement

def kick_centres(start, period, count=KICKS, spacing=KICK_SPACING):
    """Centres of the kicks, walking once over a period"""
    return start + np.arange(count) * (spacing + 1 / count) * period


def edge_offsets(kicked, reference, period):
    """(reference time, kicked minus reference) of every edge, paired in order

    Both lists hold the crossings of one node in one direction. They must pair one to one
    within a quarter period, or the kicks were too large.
    """
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if kicked.ndim != 1 or reference.ndim != 1 or kicked.size < 2:
        raise ValueError("each ring needs at least two edges")
    if kicked.size != reference.size:
        raise ValueError(f"the kicked ring has {kicked.size} edges and the reference {reference.size}")
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(reference))):
        raise ValueError("an edge time is not a number")
    offset = kicked - reference
    if np.any(np.abs(offset) > period / 4):
        raise ValueError(f"an edge moved by {np.abs(offset).max() * 1e12:.1f} ps, over a quarter period")
    return reference, offset


def kick_shifts(times, offsets, kicks, period, spacing=KICK_SPACING, settle=SETTLE, guard=GUARD,
                least=4):
    """Delay that each kick added, and the largest spread of the offsets within a window

    The level after each kick is the mean offset from settle periods after it to guard periods
    before the next, and the level before the first kick is read over the same span before it.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if times.shape != offsets.shape or kicks.size < 2:
        raise ValueError("times and offsets must pair, and at least two kicks are needed")
    if np.any(np.diff(kicks) <= (settle + guard) * period):
        raise ValueError("the kicks are closer than the settling window")
    starts = np.concatenate([[kicks[0] - spacing * period], kicks]) + settle * period
    stops = np.concatenate([kicks, [kicks[-1] + spacing * period]]) - guard * period
    levels, spreads = [], []
    for start, stop in zip(starts, stops):
        inside = offsets[(times > start) & (times < stop)]
        if inside.size < least:
            raise ValueError(f"{inside.size} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                             f"at least {least} are needed")
        levels.append(inside.mean())
        spreads.append(np.ptp(inside))
    return np.diff(levels), float(max(spreads))


def phases_of(instants, falls):
    """Phase in cycles of each instant after the last reference fall before it"""
    instants = np.asarray(instants, dtype=float)
    falls = np.asarray(falls, dtype=float)
    index = np.searchsorted(falls, instants) - 1
    if np.any(index < 0) or np.any(index + 1 >= falls.size):
        raise ValueError("an instant lies outside the reference edges")
    return (instants - falls[index]) / (falls[index + 1] - falls[index])


def periodic_interp(phases, values, at):
    """Values of a function of phase (cycles) at other phases, linear and wrapping at one cycle"""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 3:
        raise ValueError("at least three phases, each with a value, are needed")
    if np.unique(np.round(phases, 9)).size != phases.size:
        raise ValueError("two points share a phase")
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


def node_lags(reference_falls, node_falls):
    """Phase in cycles by which each node's falls follow the reference node's"""
    lags = []
    for falls in node_falls:
        falls = np.asarray(falls, dtype=float)
        phases = phases_of(falls[(falls > reference_falls[0]) & (falls < reference_falls[-1])],
                           reference_falls)
        if phases.size < 2:
            raise ValueError("too few falls of a node to place it against the reference node")
        lag = np.angle(np.mean(np.exp(2j * np.pi * phases))) / (2 * np.pi)
        lags.append(float(np.round(lag % 1.0, 9) % 1.0))
    return np.array(lags)


def cycle_average(white, flicker_a, flicker_b, flicker_c, weight):
    """White level and flicker coefficient of the ring's timing rate, by device

    The inputs are [instant, device] arrays. white is the white density of sum(h_n i_n), the
    ISF-weighted current into the held ring nodes. The flicker densities times frequency come
    from the outputs sum(h_n i_n) (a), sum(i_n) (b) and sum((h_n + weight) i_n) (c). A device's
    transfer to b keeps one sign over the cycle, so c - a - weight^2 b gives the sign of its
    transfer to a at each instant, and the flicker adds up with its sign before it is squared.
    """
    arrays = [np.asarray(item, dtype=float) for item in (white, flicker_a, flicker_b, flicker_c)]
    shape = arrays[0].shape
    if len(shape) != 2 or shape[0] < 2 or any(item.shape != shape for item in arrays):
        raise ValueError("the noise arrays must share one [instant, device] shape")
    if not all(np.all(np.isfinite(item)) for item in arrays):
        raise ValueError("a noise density is not a number")
    if any(np.any(item < 0) for item in arrays[1:]):
        raise ValueError("a noise density is negative")
    white, flicker_a, flicker_b, flicker_c = arrays
    sign = np.sign(flicker_c - flicker_a - weight ** 2 * flicker_b)
    amplitude = sign * np.sqrt(flicker_a)
    return white.mean(axis=0), amplitude.mean(axis=0) ** 2


def timing_psd(frequency, white, flicker):
    """One-sided PSD of the free ring's timing (s^2/Hz) from its rate's white level and flicker
    coefficient"""
    frequency = np.asarray(frequency, dtype=float)
    return (white + flicker / frequency) / (2 * np.pi * frequency) ** 2


def phase_noise_dbc(timing, carrier=CARRIER):
    """Single-sideband phase noise in dBc/Hz of a one-sided timing PSD"""
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * np.asarray(timing) / 2)


def sampled_psd(variance, rate=FREF):
    """One-sided PSD of a white sequence of one sample a reference cycle"""
    return 2 * variance / rate


def integrated_rms(frequency, psd, band=BAND):
    """rms of a one-sided PSD over a band, by the trapezoid rule on the given grid"""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and PSD must pair")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("the PSD holds a negative value or one that is not a number")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the grid does not cover the band")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(psd[inside], frequency[inside])))


def loop_transfers(b, g, frequency):
    """|transfer|^2 to the output edge after the pulse from a TDC reading error and from a slip
    a cycle, by the loop equations"""
    ftl, jitter = model.loop_equations(b, g, frequency)
    delay = np.exp(-2j * np.pi * np.asarray(frequency) * TREF)
    ring = 1 - jitter
    return {"reading": np.abs((1 - b) * ftl) ** 2, "slip": np.abs(ring / (1 - delay)) ** 2}


def ring_output_psd(frequency, white, flicker, b, g, images=400):
    """PSD of the output edges' timing from the free ring's own noise, in lock

    The loop reads the ring at each pulse. Injection corrects it there in a step that holds until
    the next pulse, and the FTL in a ramp over the next cycle, so every edge between two pulses
    carries the ring's accumulation since the last one. Both corrections follow the sampled
    timing, which also holds the ring's noise from the images about every multiple of the
    reference.
    """
    frequency = np.asarray(frequency, dtype=float)
    ftl, _ = model.loop_equations(b, g, frequency)
    delay = np.exp(-2j * np.pi * frequency * TREF)
    denominator = (1 - delay) * (1 - (1 - b) * delay) + g * delay ** (model.FTL_LATENCY + 1)
    hold = np.sinc(frequency * TREF)
    step = b * (1 - delay) / denominator * hold * np.exp(-1j * np.pi * frequency * TREF)
    correction = -ftl * hold ** 2 - step
    shifts = np.concatenate([np.arange(-images, 0), np.arange(1, images + 1)]) * FREF
    aliased = timing_psd(np.abs(frequency[:, None] + shifts[None, :]), white, flicker).sum(axis=1)
    own = timing_psd(frequency, white, flicker)
    return own * np.abs(1 + correction) ** 2 + np.abs(correction) ** 2 * aliased


def dither_variance(lsb, steps=DITHER_STEPS, span=DITHER_SPAN):
    """Variance of a start delay spread evenly over steps levels across span LSB"""
    levels = np.linspace(0.0, span * lsb, steps)
    return float(np.var(levels))


# ------------------------------------------------------------------ decks

def code_lines(bench):
    """Codes and enable through kit buffers, as the ring of the injection bench"""
    return injection.code_lines(bench.coarse, bench.fine, bench.vdd)


def ring_lines(prefix, instance):
    """One DCO on nodes prefix1 to prefix5, loaded like the loop"""
    nodes = " ".join(f"{prefix}{node}" for node in range(1, NODES + 1))
    lines = [f"{instance} vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 {nodes} dco"]
    for line in injection.RING_LOADS.strip().splitlines():
        words = line.split()
        words[0] = f"{words[0]}_{prefix}"
        for index in range(1, 3):
            if words[index] in {f"p{node}" for node in range(1, NODES + 1)}:
                words[index] = f"{prefix}{words[index][1:]}"
            elif words[index] not in ("vss", "vdd_load"):
                words[index] = f"{words[index]}_{prefix}"
        lines.append(" ".join(words))
    return lines


def start_lines(prefix, instance):
    levels = ["0", "{vdd}", "0", "{vdd}", "0"]
    nodes = " ".join(f"v({prefix}{node})={level}" for node, level in zip(range(1, NODES + 1), levels))
    return [f".ic {nodes} v({instance}.vring)={{vdd}}"]


def isf_run(bench, period):
    """Kicked ring (p nodes) and reference ring (q nodes) in one transient

    Both rings start alike and share the code buffers and the time steps, so the kicked ring's
    offset against the reference holds the kicks alone.
    """
    kicks = kick_centres(RUN_IN + KICK_SPACING * period, period)
    current = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for centre in kicks:
        points += [((centre - KICK_WIDTH / 2) * 1e12, 0.0), (centre * 1e12, current),
                   ((centre + KICK_WIDTH / 2) * 1e12, 0.0)]
    lines = bench.head("* noise bench, kicked and reference rings")
    lines += code_lines(bench)
    lines += ring_lines("p", "Xdco") + ring_lines("q", "Xdco_reference")
    lines += bench.injection("0", "0")
    lines.append("Xinject_reference vdd vss pulse q1 inj_nmos")

    # the idle drains of the multiphase injectors, as the injection bench puts them on p2 to p5
    lines += [f"Xinject_reference_q{node} vdd vss vss q{node} multi_nmos" for node in range(2, 6)]
    lines += start_lines("p", "xdco") + start_lines("q", "xdco_reference")

    # kick p1 with charge from ground
    lines.append(f"Ikick 0 p1 PWL({model.wave_text(points)})")
    stop = kicks[-1] + (KICK_SPACING + 1.5) * period
    vectors = [f"v({prefix}{node})" for prefix in "pq" for node in range(1, NODES + 1)]
    data = bench.simulate(lines, "isf", stop, vectors, step=ISF_STEP)
    return data, kicks


def read_isf(data, kicks, half):
    """ISF of p1 in s/C at the kicks' phases, the reference ring's p1 falls and the node lags"""
    time = data["time"]
    falls = {}
    times, offsets = [], []
    for node in range(1, NODES + 1):
        for edge in ("rise", "fall"):
            kicked = measure.crossings(time, data[f"v(p{node})"], half, edge)
            reference = measure.crossings(time, data[f"v(q{node})"], half, edge)
            kicked, reference = kicked[kicked > RUN_IN / 2], reference[reference > RUN_IN / 2]
            count = min(kicked.size, reference.size)
            if abs(kicked.size - reference.size) > 1:
                raise spice.SimulationError(f"p{node} and q{node} hold {kicked.size} and "
                                            f"{reference.size} {edge} edges")
            period = float(np.median(np.diff(reference)))
            when, offset = edge_offsets(kicked[:count], reference[:count], period)
            times.append(when)
            offsets.append(offset)
            if edge == "fall":
                falls[node] = reference
    times, offsets = np.concatenate(times), np.concatenate(offsets)
    reference = falls[1]
    period = float(np.median(np.diff(reference)))
    shifts, spread = kick_shifts(times, offsets, kicks, period)
    phases = phases_of(kicks, reference)
    lags = node_lags(reference, [falls[node] for node in range(1, NODES + 1)])
    return phases, shifts / KICK_CHARGE, reference, lags, period, spread


def noise_deck(ctx, instants, weights, lam, coarse, fine):
    """The ring held at each bias instant, with .noise on three ISF-weighted sums of the
    currents into the held nodes"""
    head = spice.deck_head(ctx, "* noise bench, .noise at the bias points of a cycle",
                           includes=["dco.sp"], solver=None)
    lines = [head, "Vss vss 0 0", "Vdd vdd 0 {vdd}", "Vload vdd_load 0 {vdd}"]

    # Hold the codes and the injector gate with sources here. With the kit buffers and pulse_gen
    # an operating point took about 2400 iterations of gmin stepping (2.4 s).
    levels = {"en": 1}
    levels.update({f"c{bit}": (coarse >> bit) & 1 for bit in range(6)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(7)})
    lines += [f"V{name} {name} 0 {ctx.vdd * level:.4f}" for name, level in levels.items()]
    lines += ring_lines("p", "Xdco")
    lines += ["Vgate gate 0 0", "Xinject vdd vss gate p1 inj_nmos"]
    lines += [f"Vhold{node} p{node} 0 0" for node in range(1, NODES + 1)]
    lines += [f"Vweight{node} weight{node} 0 0" for node in range(1, NODES + 1)]
    lines.append(f"Vlambda lambda 0 {lam:.6g}")
    currents = [f"i(Vhold{node})" for node in range(1, NODES + 1)]
    lines.append("Bsum_a sum_a 0 V=" + "+".join(f"v(weight{n + 1})*{c}" for n, c in enumerate(currents)))
    lines.append("Bsum_b sum_b 0 V=" + "+".join(currents))
    lines.append("Bsum_c sum_c 0 V=" + "+".join(f"(v(weight{n + 1})+v(lambda))*{c}"
                                                for n, c in enumerate(currents)))
    lines.append("Vnoise_in noise_in 0 0 ac 1")

    # one noise run an output and instant, each written from its spectrum plot
    lines += [".control", "set sqrnoise"]
    for index, (levels, weight) in enumerate(zip(instants, weights)):
        for node in range(NODES):
            lines.append(f"alter vhold{node + 1} dc = {levels[node]:.6f}")
            lines.append(f"alter vweight{node + 1} dc = {weight[node]:.6g}")
        for output in "abc":
            lines += [f"noise v(sum_{output}) vnoise_in {NOISE_SWEEP} 1", "setplot noise1",
                      f"write noise_{index:02d}_{output}.raw", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_densities(data):
    """Total and flicker PSD of every device in one noise plot, [device, frequency]"""
    suffix = "_1overf"
    names = sorted(name[len("onoise_"):-len(suffix)] for name in data
                   if name.startswith("onoise_") and name.endswith(suffix))
    if not names:
        raise spice.SimulationError("the noise plot holds no flicker vector of any device")
    missing = [name for name in names if f"onoise_{name}" not in data]
    if missing:
        raise spice.SimulationError(f"no total noise vector for {missing[0]}")
    total = np.array([np.real(data[f"onoise_{name}"]) for name in names])
    flicker = np.array([np.real(data[f"onoise_{name}{suffix}"]) for name in names])
    return names, total, flicker


def read_noise(run_dir, count, carrier):
    """White density at the carrier (run a) and flicker density times frequency (runs a, b, c),
    each [instant, device], with the device names and the flicker slope of run a"""
    names = None
    white, flicker = [], {output: [] for output in "abc"}
    slopes = []
    for index in range(count):
        for output in "abc":
            data = spice.read_raw(Path(run_dir) / f"noise_{index:02d}_{output}.raw")
            found, total, flick = device_densities(data)
            if names is None:
                names = found
            elif found != names:
                raise spice.SimulationError(f"noise_{index:02d}_{output} lists other devices")
            frequency = np.real(data["frequency"])
            at = {hz: int(np.argmin(np.abs(np.log(frequency / hz)))) for hz in (FLICKER_HZ, FLICKER_CHECK_HZ)}
            if any(abs(np.log(frequency[point] / hz)) > 1e-6 for hz, point in at.items()):
                raise spice.SimulationError(f"the noise sweep misses {FLICKER_HZ:g} or {FLICKER_CHECK_HZ:g} Hz")
            if not frequency[0] <= carrier <= frequency[-1]:
                raise spice.SimulationError("the noise sweep does not reach the carrier")
            flicker[output].append(flick[:, at[FLICKER_HZ]] * FLICKER_HZ)
            if output == "a":
                floor = total - flick
                white.append([np.interp(np.log(carrier), np.log(frequency), row) for row in floor])
                low, high = flick[:, at[FLICKER_HZ]].sum(), flick[:, at[FLICKER_CHECK_HZ]].sum()
                if low > 0 and high > 0:
                    slopes.append(np.log(low / high) / np.log(FLICKER_CHECK_HZ / FLICKER_HZ))
    if not slopes:
        raise spice.SimulationError("no flicker noise reached the held nodes")
    return (names, np.array(white), np.array(flicker["a"]), np.array(flicker["b"]),
            np.array(flicker["c"]), float(np.mean(slopes)))


def group_of(name):
    for group, pattern in DEVICE_GROUPS:
        if re.search(pattern, name):
            return group
    return "other"


def fine_step(bench):
    """Slip a reference cycle that one fine code makes at the tuned codes, in s, leaving the
    bench's state at the tuned codes"""
    tuned = bench.fine
    other = tuned + 16 if tuned < 112 else tuned - 16
    bench.fine = other
    moved = bench.free_run("fine_step")
    bench.fine = tuned
    period = bench.free_run("fine_tuned", keep_state=True)
    return NDIV * (moved - period) / (other - tuned), period


def write_plot_data(run_dir, frequency, parts, free, label):
    """Phase noise by source in dBc/Hz, for the datasheet's plot"""
    data = {"label": label, "frequency_hz": [float(value) for value in frequency],
            "free_dbc": [float(value) for value in phase_noise_dbc(free)],
            "parts_dbc": {name: [float(value) for value in phase_noise_dbc(psd)]
                          for name, psd in parts.items()},
            "total_dbc": [float(value) for value in phase_noise_dbc(sum(parts.values()))]}
    path = Path(run_dir) / "phase_noise.json"
    path.write_text(json.dumps(data))
    return data


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--plot", action="store_true")
    options, _ = parser.parse_known_args()
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="noise")

    # Resolve the paths because ngspice runs inside the run folder.
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in (ctx.run_dir, ctx.header, ctx.netlist))
    spice.log(f"noise bench at {ctx.label}, runs in {ctx.run_dir}")
    spice.log("jitter_ps is an estimate from sensitivities: the ring's ISF from charge kicks, device "
              "noise from .noise at the cycle's bias points (schematic), and the loop equations")
    bench = injection.Bench(ctx)

    # tune the ring to 4.0 GHz and take the fine step there
    bench.tune()
    slip, period = fine_step(bench)
    spice.log(f"ring at c {bench.coarse} f {bench.fine}, {1e-9 / period:.4f} GHz, "
              f"{slip * 1e12:.3f} ps of slip a cycle a fine code")

    # b at the set-point from a short injection run
    bench.settle()
    bench.enable_run()
    bench.schedule_run()
    strength, advance, _ = injection.setpoint_strength(bench)

    # ISF of p1 from the kicks
    data, kicks = isf_run(bench, bench.target)
    phases, isf, falls, lags, period, spread = read_isf(data, kicks, ctx.vdd / 2)
    spice.log(f"{KICKS} kicks of {KICK_CHARGE * 1e15:g} fC read with at most {spread * 1e15:.1f} fs "
              f"of spread in a window; node lags {' '.join(f'{lag:.3f}' for lag in lags)} cycles")
    for phase, value in sorted(zip(phases, isf)):
        spice.log(f"  phase {phase:.3f}: {value * 1e-3:+.4f} ps/fC")

    # bias points of one period of the reference ring, each node weighted by its own ISF
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    start = falls[falls < data["time"][-1] - 1.5 * period][-1]
    instants = start + grid * period
    levels = np.array([[np.interp(instant, data["time"], data[f"v(q{node})"])
                        for node in range(1, NODES + 1)] for instant in instants])
    weights = np.array([[periodic_interp(phases, isf, phase - lag) for lag in lags] for phase in grid])
    weight = float(np.abs(isf).max())
    spice.run(ctx, noise_deck(ctx, levels, weights, weight, bench.coarse, bench.fine), "noise")
    names, white, flicker_a, flicker_b, flicker_c, slope = read_noise(ctx.run_dir, BIAS_POINTS, 1 / period)
    spice.log(f"{len(names)} noisy devices, flicker slope {slope:.3f} from {FLICKER_HZ:g} to "
              f"{FLICKER_CHECK_HZ:g} Hz")
    if abs(slope - 1) > 0.1:
        raise spice.SimulationError(f"the flicker noise falls as f^-{slope:.2f}, not as 1/f")
    white_by_device, flicker_by_device = cycle_average(white, flicker_a, flicker_b, flicker_c, weight)

    # free ring and its parts by device group
    frequency = np.geomspace(BAND[0], BAND[1], 2001)
    transfer = loop_transfers(strength, LOOP_GAIN, frequency)
    groups = {}
    for name, white_part, flicker_part in zip(names, white_by_device, flicker_by_device):
        total = groups.setdefault(group_of(name), [0.0, 0.0])
        total[0] += white_part
        total[1] += flicker_part
    white_total = float(white_by_device.sum())
    flicker_total = float(flicker_by_device.sum())
    free = timing_psd(frequency, white_total, flicker_total)
    for group, (white_part, flicker_part) in sorted(groups.items()):
        locked = integrated_rms(frequency, ring_output_psd(frequency, white_part, flicker_part,
                                                           strength, LOOP_GAIN))
        spice.log(f"  {group:12s}: white {white_part:.3g} /Hz, flicker {flicker_part:.3g}, "
                  f"{locked * 1e12:.3f} ps rms in lock")

    # the loop's own parts
    lsb = LSB_PS * 1e-12
    parts = {
        "ring white": ring_output_psd(frequency, white_total, 0.0, strength, LOOP_GAIN),
        "ring flicker": ring_output_psd(frequency, 0.0, flicker_total, strength, LOOP_GAIN),
        "TDC quantisation": sampled_psd(lsb ** 2 / 12) * transfer["reading"],
        "TDC dither": sampled_psd(dither_variance(lsb)) * transfer["reading"],
        "fine steps": sampled_psd(slip ** 2 / 12) * transfer["slip"],
    }
    data = write_plot_data(ctx.run_dir, frequency, parts, free, ctx.label)
    if options.plot:
        plots.phase_noise(data, PLOT)
        spice.log(f"phase noise by source written to {PLOT}")
    rms = {name: integrated_rms(frequency, psd) for name, psd in parts.items()}
    jitter = integrated_rms(frequency, sum(parts.values()))
    one_mhz = phase_noise_dbc(timing_psd(1e6, white_total, flicker_total))

    spice.log(f"loop taken at b {strength:.3f} (injection runs here), g {LOOP_GAIN} and LSB "
              f"{LSB_PS} ps (model bench, tt, N = 16)")

    # show the budget over the spread of g that the model bench saw
    for gain in GAIN_SPREAD:
        spread_transfer = loop_transfers(strength, gain, frequency)
        spread_parts = [ring_output_psd(frequency, white_total, flicker_total, strength, gain),
                        sampled_psd(lsb ** 2 / 12 + dither_variance(lsb)) * spread_transfer["reading"],
                        sampled_psd(slip ** 2 / 12) * spread_transfer["slip"]]
        spice.log(f"  at g {gain}: {integrated_rms(frequency, sum(spread_parts)) * 1e12:.3f} ps")
    spice.log(f"wander_ps is not simulated here: {WANDER_SOURCE}")
    spice.figure("isf_rms_ps_per_fc", float(np.sqrt(np.mean(isf ** 2))) * 1e-3)
    spice.figure("isf_dc_ps_per_fc", float(np.mean(isf)) * 1e-3)
    spice.figure("free_ring_pn_1mhz_dbc", float(one_mhz))
    spice.figure("free_ring_flicker_corner_mhz", flicker_total / white_total / 1e6)
    spice.figure("b_setpoint", strength)
    spice.figure("a_setpoint_ps", advance * 1e12)
    spice.figure("fine_slip_ps", slip * 1e12)
    spice.figure("loop_gain", LOOP_GAIN)
    spice.figure("jitter_ring_white_ps", rms["ring white"] * 1e12)
    spice.figure("jitter_ring_flicker_ps", rms["ring flicker"] * 1e12)
    spice.figure("jitter_tdc_quantisation_ps", rms["TDC quantisation"] * 1e12)
    spice.figure("jitter_tdc_dither_ps", rms["TDC dither"] * 1e12)
    spice.figure("jitter_fine_steps_ps", rms["fine steps"] * 1e12)
    spice.figure("jitter_ps", jitter * 1e12)
    spice.figure("wander_ps", WANDER_PS)
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
