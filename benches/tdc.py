"""TDC bench"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ["tdc_taps", "tdc_trim", "tdc_dither", "tdc_stop", "tdc_flop", "dco_header", "dco_stage",
         "dco_fine", "pulse_gen", "inj_nmos", "retime_ff"]
KIT_CELLS = ["HB1xp67_ASAP7_75t_R"]

# the loop holds e on the boundary between codes 1 and 2
SETPOINT_CODE = 2
SETPOINT_PS = -3.5
TARGET_PERIOD = 250e-12
START_CODES = (17, 76)
TUNE_STEP = 8
# A bench reference cycle is three ring periods, not 16, to keep a corner near 10 minutes.
# The flops are static, so the shorter cycle changes nothing in the capture.
PERIODS_PER_CYCLE = 3
LOW_PS, HIGH_PS = -16.0, 26.0
COARSE_POINTS = 25
BRACKET_PS = 1.0
SETPOINT_BRACKET_PS = 0.5
REFINE_RUNS = 3
# The check comes down from above in (first, step, count) ladders about the set-point, the
# second only if the first never leaves code 2, so it sees up to 4 ps of hysteresis.
DESCENTS = ((0.25, 0.25, 5), (-1.0, 0.5, 7))
FINE_STEP_PS = 0.1
EDGE = 15e-12
LEAD_IN = 0.3e-9
CALIBRATION_LENGTH = 2.1e-9
TUNE_LENGTH = 1.5e-9
# The sweeps take 2 ps, which moved the set-point by about +0.12 ps against 0.5 ps at tt
# (TDC page, Testbench). The tune only picks a whole coarse code, so it may take 4 ps.
MAX_STEP = "2p"
TUNE_MAX_STEP = "4p"
# Start the ff sweeps at 1.6 ps, because at 2 ps a refinement run stopped on a too-small time
# step there and every sweep had to start again.
CORNER_MAX_STEP = {"ff": "1.6p"}

# start-delay DACs: the sweeps hold the trim at mid-code and the dither at 4, next to the mean of
# its sequence
TRIM_BITS = 6
TRIM_MID = 32
DITHER_SWEEP = 4
TRIM_TOP = 63
DITHER_TOP = 7
DAC_LENGTH = 0.6e-9
DAC_EDGE = 0.35e-9
DAC_MAX_STEP = "1p"
# The memory run steps u in ctrl's bit-reversed order, each code held for two pulses, so the
# second pulse of a code gives its static delay. u moves on the reference's falling edge as in
# ctrl, at two delays from it: near the start path's return edge, and well inside the high phase.
DITHER_ORDER = tuple(int(f"{phase:03b}"[::-1], 2) for phase in range(8))
MEMORY_PERIOD = 0.5e-9
MEMORY_CHANGES = (20e-12, 150e-12)
# The flop decides when its input stage node x has risen through about the threshold of the
# evaluate device, so arrivals are read on x rather than on the slow tap edges.
ARRIVAL_LEVEL = 1 / 3
NDIVS = (13, 16, 19)
FREF = 250e6

# Rising ladders (half span, step) about a predicted set-point at the trim code. The second and
# third run only when the first misses the boundary, and the other bands start from the second,
# because their edges come from an idle run and not from a sweep.
NARROW_LADDER = (0.4, 0.1)
WIDE_LADDERS = ((2.5, 0.5), (0.3, 0.1))
# The other bands read their boundary at the code of N = 16 over +-4 ps, because the band moves it
# by up to about 2.5 ps at tt (N = 13) and the first rungs there land up to 2.8 ps off the plan.
BAND_LADDER = (4.0, 0.5)

# stand-ins for the injector drain and the window, outbuf and divider clock inputs
RING_LOADS = spice.junctions("""
Ninj_idle p1 vss vss vss nmos_slvt l=20n nfin=24
Nwin_n win_clk p2 vss vss nmos_lvt l=20n nfin=2
Nwin_p win_clk p2 vdd_load vdd_load pmos_lvt l=20n nfin=2
Nout_n out_in p3 vss vss nmos_lvt l=20n nfin=4
Nout_p out_in p3 vdd_load vdd_load pmos_lvt l=20n nfin=4
Ndiv_n div_clk p4 vss vss nmos_lvt l=20n nfin=4
Ndiv_p div_clk p4 vdd_load vdd_load pmos_lvt l=20n nfin=4
Cwin win_clk vss {1f*cap_scale}
Cout out_in vss {1f*cap_scale}
Cdiv div_clk vss {1f*cap_scale}
""")


class StepCapChanged(spice.SimulationError):
    """A sweep ran at a smaller step cap than the run its plan came from"""


def pwl(points):
    """PWL source text from (time, value) pairs"""
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def pulse_points(edges, vdd):
    """PWL corners of rising and falling source edges, each EDGE long"""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, rising in edges:
        target = vdd if rising else 0.0
        if target == level:
            continue
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    return points


def buffer(source, out, fins):
    """Two inverters on the source supply, the second one of the given fins"""
    middle = f"{out}_mid"
    first = max(1, fins // 4)
    return spice.junctions("\n".join([
        f"Nn{middle} {middle} {source} vss vss nmos_lvt l=20n nfin={first}",
        f"Np{middle} {middle} {source} vdd_src vdd_src pmos_lvt l=20n nfin={first}",
        f"Nn{out} {out} {middle} vss vss nmos_lvt l=20n nfin={fins}",
        f"Np{out} {out} {middle} vdd_src vdd_src pmos_lvt l=20n nfin={fins}",
        f"Cw{middle} {middle} vss {{cwire*cap_scale}}",
    ]))


def tap_loads(taps):
    """Kit buffer and wire on each bit of the word, as the core loads t[7:0]"""
    return "\n".join(f"Xbuf_{net} vss vdd_src {net} {net}_logic HB1xp67_ASAP7_75t_R\n"
                     f"Cw_{net} {net} vss {{cwire*cap_scale}}" for net in taps)


def code_sources(vdd, coarse, fine, trim=TRIM_MID, dither=DITHER_SWEEP):
    """Static codes and enables through kit buffers, as the logic drives them"""
    # Only static nets use kit buffers, because two switching kit buffers stalled the time step.
    levels = {"en": 1, "inj_en": 1}
    levels.update({f"c{bit}": (coarse >> bit) & 1 for bit in range(6)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(7)})
    levels.update({f"d{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)})
    levels.update({f"u{bit}": (dither >> bit) & 1 for bit in range(3)})
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_set 0 {vdd * level:.4f}")
        lines.append(f"Xbuffer_{name} vss vdd_src {name}_set {name} HB1xp67_ASAP7_75t_R")
        lines.append(f"Cw{name} {name} vss {{cwire*cap_scale}}")
    return "\n".join(lines)


def deck(ctx, dut, codes, ref_edges, win_edges, stop_time, raw, vectors, max_step=None):
    """DCO, pulse_gen, injector gate and TDC for one run"""
    vdd = ctx.vdd
    taps = " ".join(f"t{i}" for i in range(7, -1, -1))
    coarse = " ".join(f"c{bit}" for bit in range(5, -1, -1))
    fine = " ".join(f"f{bit}" for bit in range(6, -1, -1))
    trim = " ".join(f"d{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    dither = " ".join(f"u{bit}" for bit in range(2, -1, -1))
    lines = [
        spice.deck_head(ctx, "* tdc bench", dut),
        "Vss vss 0 0",
        f"Vring vdd_ring 0 {vdd}",
        f"Vtdc vdd_tdc 0 {vdd}",
        f"Vpulse vdd_pulse 0 {vdd}",
        f"Vload vdd_load 0 {vdd}",
        f"Vsrc vdd_src 0 {vdd}",
        code_sources(vdd, *codes),

        # ring with the loads of the loop on its other nodes
        f"Xdco vdd_ring vss en {coarse} {fine} p1 p2 p3 p4 p5 dco",
        RING_LOADS,
        ".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(xdco.vring)={vdd}",

        # reference into pulse_gen, pulse into an injector whose drain is off the ring
        f"Vref ref_src 0 {pwl(pulse_points(ref_edges, vdd))}",
        buffer("ref_src", "ref", 4),
        f"Xpulse vdd_pulse vss ref inj_en {coarse} pulse pulse_copy pulse_gen",
        "Xinject vdd_load vss pulse vdd_load inj_nmos",
        "Xrelease vdd_load vss vss pulse_copy release_q retime_ff",

        # window as the window flop drives it
        f"Vwin win_src 0 {pwl(pulse_points(win_edges, vdd))}",
        buffer("win_src", "win", 4),

        f"Xtdc vdd_tdc vss pulse_copy p5 win {coarse} {trim} {dither} {taps} tdc",
        tap_loads(taps.split()),
        "".join(f"Cw_{net} {net} vss {{cwire*cap_scale}}\n"
                for net in ("ref", "pulse", "pulse_copy", "win")),
        ".options reltol=1e-4",
        ".control",
        f"tran 0.1p {stop_time:.6e} 0 {max_step or ctx.extra.get('max_step', MAX_STEP)} uic",
        f"write {raw} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(ctx, text, stem):
    spice.run(ctx, text, stem)

    # Keep a cap that a run had to shrink for every later sweep, because the sweeps place their
    # reference edges on the ring edges of the coarse run, which move with the cap.
    asked = min(spice.step_cap(text))
    ran = min(spice.step_cap((ctx.run_dir / f"{stem}.sp").read_text()))
    sweep_cap = spice.spice_number(ctx.extra.get("max_step", MAX_STEP))
    if ran < asked and math.isclose(asked, sweep_cap):
        ctx.extra["max_step"] = f"{ran * 1e12:g}p"
        spice.log(f"later sweeps capped at {ctx.extra['max_step']}")
    return spice.read_raw(ctx.run_dir / f"{stem}.raw")


def free_run(ctx, dut, codes, stem, length=TUNE_LENGTH):
    """Period and p1 falls of the free-running ring"""
    data = run(ctx, deck(ctx, dut, codes, [], [], length, f"{stem}.raw", ["v(p1)"],
                         TUNE_MAX_STEP), stem)
    falls = measure.crossings(data["time"], data["v(p1)"], ctx.vdd / 2, "fall")
    if falls[falls > length / 3].size < 3:
        raise spice.SimulationError(f"the ring did not start in {stem}")
    return float(np.median(measure.periods(falls[falls > length / 3]))), falls


def band_for(points, target):
    """Coarse code whose period lies nearest target, from two (code, period) points"""
    (first_code, first), (second_code, second) = points
    if first_code == second_code or second == first:
        raise ValueError("two distinct codes with distinct periods are needed")
    slope = (second - first) / (second_code - first_code)
    return int(np.clip(round(first_code + (target - first) / slope), 0, 63))


def tune(ctx, dut):
    """Coarse code nearest 4.0 GHz, the period being close to linear in the code"""
    coarse, fine = START_CODES
    first, first_falls = free_run(ctx, dut, (coarse, fine), "tune_first")
    other = coarse + (TUNE_STEP if first < TARGET_PERIOD else -TUNE_STEP)
    second, second_falls = free_run(ctx, dut, (other, fine), "tune_second")
    points = ((coarse, first), (other, second))
    best = band_for(points, TARGET_PERIOD)
    spice.log(f"coarse code {best} for 4.0 GHz (period {first * 1e12:.1f} ps at {coarse}, "
              f"{second * 1e12:.1f} ps at {other})")

    # interpolate the edges of the chosen code, to place the calibration windows
    count = min(first_falls.size, second_falls.size)
    share = (best - coarse) / (other - coarse)
    falls = first_falls[:count] + share * (second_falls[:count] - first_falls[:count])
    period = first + share * (second - first)
    bands = {ndiv: band_for(points, 1 / (ndiv * FREF)) for ndiv in NDIVS}
    return (best, fine), falls, period, bands


def calibrate(ctx, dut, codes, falls, period, stem="idle"):
    """p1 falls and period of the ring with its window running, and the delay to the pulse"""
    # Run the window from the tuned edges, because it loads p5 and slows the ring.
    count = math.ceil((CALIBRATION_LENGTH - LEAD_IN) / (PERIODS_PER_CYCLE * period)) + 1
    windows = window_edges(predict_edges(falls, period, count), period)
    probe = 1.0e-9
    ref_edges = [(probe, True), (probe + 0.5e-9, False)]
    data = run(ctx, deck(ctx, dut, codes, ref_edges, windows, CALIBRATION_LENGTH, f"{stem}.raw",
                         ["v(p1)", "v(pulse)"]), stem)
    falls = measure.crossings(data["time"], data["v(p1)"], ctx.vdd / 2, "fall")
    if falls.size < 6 or falls[-1] < CALIBRATION_LENGTH - 0.5e-9:
        raise spice.SimulationError("the ring did not start")
    pulse = measure.crossings(data["time"], data["v(pulse)"], ctx.vdd / 2, "rise")
    if pulse.size != 1:
        raise spice.SimulationError(f"{pulse.size} pulses from one reference edge")
    period = float(falls[-1] - falls[-1 - PERIODS_PER_CYCLE]) / PERIODS_PER_CYCLE
    return falls, period, float(pulse[0] - probe)


def predict_edges(falls, period, count):
    """Natural p1 fall of each cycle, from the idle run where it reaches and extrapolated beyond"""
    start = int(np.searchsorted(falls, LEAD_IN))
    index = start + PERIODS_PER_CYCLE * np.arange(count)
    last = falls.size - 1
    inside = index <= last
    return np.where(inside, falls[np.minimum(index, last)], falls[-1] + (index - last) * period)


def window_edges(natural, period):
    """Window high from 0.4 T before to 0.6 T after the set-point instant of each cycle"""
    edges = []
    for t_nat in natural:
        nominal = t_nat - SETPOINT_PS * 1e-12
        edges += [(nominal - 0.4 * period, True), (nominal + 0.6 * period, False)]
    return edges


def sweep(ctx, dut, codes, plan, errors_ps, stem):
    """One reference cycle for each planned error, against the given natural edges"""
    vdd = ctx.vdd
    count = len(errors_ps)
    if count > min(len(plan["natural"]), len(plan["windows"]) // 2):
        raise spice.SimulationError(f"{stem} plans {count} cycles on a plan of "
                                    f"{len(plan['natural'])}")
    natural = plan["natural"][:count]
    period = plan["period"]
    latency = plan["latency"]
    stop_time = natural[-1] + 1.6 * period

    # place each reference edge against its own natural edge
    ref_edges = []
    for t_nat, error in zip(natural, errors_ps):
        rise = t_nat - error * 1e-12 - latency
        ref_edges += [(rise, True), (rise + 0.5 * PERIODS_PER_CYCLE * period, False)]

    # keep the window pattern of the first run, so the ring repeats its edges
    windows = plan["windows"][:2 * count]
    vectors = ["v(p1)", "v(p5)", "v(pulse)"] + [f"v(t{i})" for i in range(8)] + ["i(vtdc)"]
    data = run(ctx, deck(ctx, dut, codes, ref_edges, windows, stop_time, f"{stem}.raw",
                         vectors), stem)
    if ctx.extra["max_step"] != plan["cap"]:
        raise StepCapChanged(f"{stem} ran at a cap of {ctx.extra['max_step']} on a plan made "
                             f"at {plan['cap']}")
    time = data["time"]

    # measure e against the pulse as the loop does
    p5_rise = measure.crossings(time, data["v(p5)"], vdd / 2, "rise")
    p1_fall = measure.crossings(time, data["v(p1)"], vdd / 2, "fall")
    t0 = measure.crossings(time, data["v(pulse)"], vdd / 2, "rise")
    t0 = t0[t0 > natural[0] - period]
    if t0.size != count:
        raise spice.SimulationError(f"{t0.size} pulses in {stem}, {count} planned")
    errors = measure.injection_errors(p5_rise, t0, p1_fall, period) * 1e12
    edges = np.array([p1_fall[np.argmin(np.abs(p1_fall - t))] for t in natural])

    # read the word a period and a half after each stop
    bits = np.array([np.interp(t0 + 1.5 * period, time, data[f"v(t{i})"]) > vdd / 2
                     for i in range(8)]).T
    found = bits.sum(axis=1)
    bubbles = int(sum(np.any(row[1:] & ~row[:-1]) for row in bits))

    # sum the charge drawn by the TDC
    window = (time > t0[0] - period) & (time < t0[-1] + 2 * period)
    charge = -np.trapezoid(data["i(vtdc)"][window], time[window])
    energy = charge * vdd / count
    # The first cycle comes early in the ring's start, so its own e is left out here.
    spice.log(f"{stem}: codes {' '.join(str(code) for code in found)}, natural edges within "
              f"{np.max(np.abs(edges - natural)) * 1e12:.3f} ps and e within "
              f"{np.max(np.abs(errors - errors_ps)[1:], initial=0):.3f} ps of the plan")
    return errors, found, bubbles, energy, edges


def brackets(errors, codes):
    """Highest e read below and lowest e read at or above each code boundary m-1|m"""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.shape != codes.shape or errors.ndim != 1:
        raise ValueError(f"{errors.shape} errors against {codes.shape} codes")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or inf")
    if np.any((codes < 0) | (codes > 8)):
        raise ValueError("a code lies outside 0 to 8")
    result = {}
    for m in range(1, 9):
        below = errors[codes < m]
        above = errors[codes >= m]
        if below.size and above.size:
            result[m] = (float(below.max()), float(above.min()))
    return result


def staircase(spans, widths):
    """Rising trial errors that split every bracket wider than its width, with their boundaries"""
    # Allow a tenth over the width, because a trial lands a few hundredths of a picosecond off
    # its plan and would otherwise cost a further run.
    trials = {}
    for m, (low, high) in sorted(spans.items()):
        width = widths.get(m)
        if width is None or high - low <= 1.1 * width:
            continue
        count = math.ceil((high - low) / width - 1e-9)
        for part in range(1, count):
            error = round(low + (high - low) * part / count, 3)
            trials.setdefault(error, []).append(m)
    order = sorted(trials)
    return np.array(order), [trials[error] for error in order]


def refined_widths(spans):
    """Bracket widths for the two lowest and two highest boundaries and the set-point"""
    found = sorted(spans)
    widths = {m: BRACKET_PS for m in found[:2] + found[-2:]}
    if SETPOINT_CODE in spans:
        widths[SETPOINT_CODE] = SETPOINT_BRACKET_PS
    return widths


def ladder(low, high, step):
    """Rising errors a step apart from just above low to at least high"""
    if not (np.isfinite(low) and np.isfinite(high)) or step <= 0:
        raise ValueError(f"no ladder from {low} to {high} in steps of {step}")
    low, high = min(low, high), max(low, high)
    count = max(1, math.ceil((high - low) / step - 1e-9))
    return low + step * np.arange(1, count + 1)


def dac_cases(corner):
    """(N, trim, dither) of each TDC copy in the DAC run"""
    cases = [(16, TRIM_MID, 0), (16, TRIM_MID, DITHER_TOP), (16, 0, 0), (16, TRIM_TOP, 0)]
    if corner == "tt":
        cases += [(ndiv, TRIM_MID, dither) for ndiv in (13, 19) for dither in (0, DITHER_TOP)]
    return cases


def dac_copy(index, coarse, trim, dither, taps):
    """One pulse_gen and TDC copy started by ref, with the injector gate and release flop as loads"""
    return [
        f"Xpulse{index} vdd_pulse vss ref inj_en {coarse} pulse{index} start{index} pulse_gen",
        f"Xinject{index} vdd_load vss pulse{index} vdd_load inj_nmos",
        f"Xrelease{index} vdd_load vss vss start{index} release{index} retime_ff",
        f"Cw_pulse{index} pulse{index} vss {{cwire*cap_scale}}",
        f"Cw_start{index} start{index} vss {{cwire*cap_scale}}",
        f"Xdac{index} vdd_tdc vss start{index} vss vss {coarse} {trim} {dither} {taps} tdc",
        tap_loads(taps.split()),
    ]


def deck_text(lines, stop, raw, vectors):
    """A DAC deck's text, with its transient to stop written to raw"""
    return "\n".join(lines + [
        ".options reltol=1e-4",
        ".control",
        f"tran 0.1p {stop:.4e} 0 {DAC_MAX_STEP} uic",
        f"write {raw} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]) + "\n"


def dac_deck(ctx, dut, cases, bands):
    """One pulse_gen and TDC a case, every one started by the same reference edge"""
    vdd = ctx.vdd
    lines = [
        spice.deck_head(ctx, "* tdc bench: start-delay DACs", dut),
        "Vss vss 0 0",
        f"Vtdc vdd_tdc 0 {vdd}",
        f"Vpulse vdd_pulse 0 {vdd}",
        f"Vload vdd_load 0 {vdd}",
        f"Vsrc vdd_src 0 {vdd}",
        f"Vref ref_src 0 {pwl(pulse_points([(DAC_EDGE, True)], vdd))}",
        buffer("ref_src", "ref", 8),
        "Cw_ref ref vss {cwire*cap_scale}",
        f"Vinj_en inj_en_set 0 {vdd}",
        "Xbuffer_inj_en vss vdd_src inj_en_set inj_en HB1xp67_ASAP7_75t_R",
        "Cw_inj_en inj_en vss {cwire*cap_scale}",
    ]

    # coarse codes of each band, shared by its copies
    for ndiv in sorted({case[0] for case in cases}):
        for bit in range(6):
            level = (bands[ndiv] >> bit) & 1
            lines += [f"Vc{bit}_n{ndiv} c{bit}_n{ndiv}_set 0 {vdd * level:.4f}",
                      f"Xbuffer_c{bit}_n{ndiv} vss vdd_src c{bit}_n{ndiv}_set c{bit}_n{ndiv} "
                      "HB1xp67_ASAP7_75t_R",
                      f"Cw_c{bit}_n{ndiv} c{bit}_n{ndiv} vss {{cwire*cap_scale}}"]

    # each copy with its own pulse_gen, injector gate and release flop as loads
    vectors = []
    for index, (ndiv, trim, dither) in enumerate(cases):
        bits = {f"d{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)}
        bits.update({f"u{bit}": (dither >> bit) & 1 for bit in range(3)})
        for name, level in bits.items():
            net = f"{name}_{index}"
            lines += [f"V{net} {net}_set 0 {vdd * level:.4f}",
                      f"Xbuffer_{net} vss vdd_src {net}_set {net} HB1xp67_ASAP7_75t_R",
                      f"Cw_{net} {net} vss {{cwire*cap_scale}}"]
        coarse = " ".join(f"c{bit}_n{ndiv}" for bit in range(5, -1, -1))
        trim_nets = " ".join(f"d{bit}_{index}" for bit in range(TRIM_BITS - 1, -1, -1))
        dither_nets = " ".join(f"u{bit}_{index}" for bit in range(2, -1, -1))
        taps = " ".join(f"t{i}_{index}" for i in range(7, -1, -1))
        lines += dac_copy(index, coarse, trim_nets, dither_nets, taps)
        vectors += [f"v(start{index})"] + [f"v(xdac{index}.xflop{k}.x)" for k in range(8)]
    return deck_text(lines, DAC_LENGTH, "dac.raw", vectors)


def arrivals(time, start, stages, level, after):
    """Rise of each flop input stage through level after the start edge, in ps from that edge"""
    edges = measure.crossings(time, start, level, "rise")
    edges = edges[edges > after]
    if edges.size != 1:
        raise ValueError(f"{edges.size} start edges after {after * 1e9:.2f} ns, one expected")
    result = []
    for stage in stages:
        rises = measure.crossings(time, stage, level, "rise")
        rises = rises[rises > edges[0]]
        if rises.size == 0:
            raise ValueError("a flop input stage never rose after the start edge")
        result.append((rises[0] - edges[0]) * 1e12)
    return np.array(result)


def arrival_lsb(times):
    """Step between neighbouring taps, from a straight line through the eight arrivals"""
    times = np.asarray(times, dtype=float)
    if times.shape != (8,) or not np.all(np.isfinite(times)):
        raise ValueError(f"eight finite arrivals expected, got {times}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"arrivals do not rise with the tap: {np.round(times, 2)}")
    return float(np.polyfit(np.arange(8), times, 1)[0])


def start_shift(later, earlier):
    """Mean delay of one set of arrivals behind another"""
    later, earlier = np.asarray(later, dtype=float), np.asarray(earlier, dtype=float)
    if later.shape != (8,) or earlier.shape != (8,):
        raise ValueError("eight arrivals expected in each set")
    if not (np.all(np.isfinite(later)) and np.all(np.isfinite(earlier))):
        raise ValueError("arrivals hold NaN or inf")
    return float(np.mean(later - earlier))


def dac_figures(results):
    """Trim step and range, and dither span in tap steps, from arrivals keyed by (N, d, u)"""
    needed = [(16, TRIM_MID, 0), (16, TRIM_MID, DITHER_TOP), (16, 0, 0), (16, TRIM_TOP, 0)]
    missing = [case for case in needed if case not in results]
    if missing:
        raise ValueError(f"no arrivals for {missing}")
    figures = {}
    trim_range = start_shift(results[16, TRIM_TOP, 0], results[16, 0, 0])
    figures["trim_range_ps"] = trim_range
    figures["trim_step_ps"] = trim_range / TRIM_TOP
    for ndiv in NDIVS:
        if (ndiv, TRIM_MID, 0) not in results or (ndiv, TRIM_MID, DITHER_TOP) not in results:
            continue
        base = results[ndiv, TRIM_MID, 0]
        span = start_shift(results[ndiv, TRIM_MID, DITHER_TOP], base) / arrival_lsb(base)
        figures["dither_span_lsb" if ndiv == 16 else f"dither_span_lsb_n{ndiv}"] = span
    return figures


def dac_figures_printed(figures):
    """Figures in a fixed order"""
    order = ["trim_step_ps", "trim_range_ps", "dither_span_lsb", "dither_span_lsb_n13",
             "dither_span_lsb_n19"]
    return [(name, figures[name]) for name in order if name in figures]


def measure_dacs(ctx, dut, bands):
    """Start delay against the DAC codes, on copies of the TDC with no ring"""
    cases = dac_cases(ctx.corner)
    spice.log("DAC run: " + ", ".join(f"N {n} (c {bands[n]}) d {d} u {u}" for n, d, u in cases))
    data = run(ctx, dac_deck(ctx, dut, cases, bands), "dac")
    results = {}
    for index, case in enumerate(cases):
        stages = [data[f"v(xdac{index}.xflop{k}.x)"] for k in range(8)]
        results[case] = arrivals(data["time"], data[f"v(start{index})"], stages,
                                 ARRIVAL_LEVEL * ctx.vdd, DAC_EDGE - LEAD_IN)
        spice.log(f"N {case[0]} d {case[1]} u {case[2]}: arrivals "
                  + " ".join(f"{value:.2f}" for value in results[case]) + " ps")
    return dac_figures(results)


def memory_codes(order=DITHER_ORDER):
    """Dither code of each pulse: the last code of the order first, then each code twice"""
    return [order[-1]] + [code for code in order for _ in range(2)]


def memory_deck(ctx, dut, band, codes):
    """One TDC copy a change delay, its u stepped after each reference fall, stop held low"""
    vdd = ctx.vdd
    rises = [DAC_EDGE + index * MEMORY_PERIOD for index in range(len(codes))]
    ref_edges = []
    for rise in rises:
        ref_edges += [(rise, True), (rise + MEMORY_PERIOD / 2, False)]
    lines = [
        spice.deck_head(ctx, "* tdc bench: dither memory", dut),
        "Vss vss 0 0",
        f"Vtdc vdd_tdc 0 {vdd}",
        f"Vpulse vdd_pulse 0 {vdd}",
        f"Vload vdd_load 0 {vdd}",
        f"Vsrc vdd_src 0 {vdd}",
        f"Vref ref_src 0 {pwl(pulse_points(ref_edges, vdd))}",
        buffer("ref_src", "ref", 8),
        "Cw_ref ref vss {cwire*cap_scale}",
        f"Vinj_en inj_en_set 0 {vdd}",
        "Xbuffer_inj_en vss vdd_src inj_en_set inj_en HB1xp67_ASAP7_75t_R",
        "Cw_inj_en inj_en vss {cwire*cap_scale}",
    ]
    static = {f"c{bit}": (band >> bit) & 1 for bit in range(6)}
    static.update({f"d{bit}": (TRIM_MID >> bit) & 1 for bit in range(TRIM_BITS)})
    for name, level in static.items():
        lines += [f"V{name} {name}_set 0 {vdd * level:.4f}",
                  f"Xbuffer_{name} vss vdd_src {name}_set {name} HB1xp67_ASAP7_75t_R",
                  f"Cw_{name} {name} vss {{cwire*cap_scale}}"]

    # u through kit buffers, as ctrl drives it, its first code set well before the first pulse
    vectors = []
    for index, delay in enumerate(MEMORY_CHANGES):
        for bit in range(3):
            net = f"u{bit}_{index}"
            edges = [(DAC_EDGE / 4, True)] if (codes[0] >> bit) & 1 else []
            for pulse in range(1, len(codes)):
                level = (codes[pulse] >> bit) & 1
                if level != (codes[pulse - 1] >> bit) & 1:
                    edges.append((rises[pulse - 1] + MEMORY_PERIOD / 2 + delay, bool(level)))
            lines += [f"V{net} {net}_set 0 {pwl(pulse_points(edges, vdd))}",
                      f"Xbuffer_{net} vss vdd_src {net}_set {net} HB1xp67_ASAP7_75t_R",
                      f"Cw_{net} {net} vss {{cwire*cap_scale}}"]
        coarse = " ".join(f"c{bit}" for bit in range(5, -1, -1))
        trim = " ".join(f"d{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
        dither = " ".join(f"u{bit}_{index}" for bit in range(2, -1, -1))
        taps = " ".join(f"t{i}_{index}" for i in range(7, -1, -1))
        lines += dac_copy(index, coarse, trim, dither, taps)
        vectors += [f"v(start{index})", f"v(u0_{index})"]
        vectors += [f"v(xdac{index}.xflop{k}.x)" for k in range(8)]
    return deck_text(lines, rises[-1] + MEMORY_PERIOD / 2, "memory.raw", vectors)


def pulse_delays(time, start, stages, level, count):
    """Mean arrival of the flop input stages after each of count start edges, in ps"""
    edges = measure.crossings(time, start, level, "rise")
    if edges.size != count:
        raise ValueError(f"{edges.size} start edges, {count} expected")
    bounds = np.append(edges[1:], np.inf)
    delays = []
    for edge, bound in zip(edges, bounds):
        arrivals_ps = []
        for stage in stages:
            rises = measure.crossings(time, stage, level, "rise")
            rises = rises[(rises > edge) & (rises < bound)]
            if rises.size == 0:
                raise ValueError(f"a flop input stage never rose after the start edge at "
                                 f"{edge * 1e9:.3f} ns")
            arrivals_ps.append((rises[0] - edge) * 1e12)
        delays.append(float(np.mean(arrivals_ps)))
    return np.array(delays)


def memory_deviation(codes, delays):
    """Largest distance of a code's first delay after a change from its delay when held

    Every change must be followed by a second pulse at the same code. Returns the deviation
    of largest size, with its sign (positive when the pulse after the change starts late).
    """
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3:
        raise ValueError("codes and delays must pair, three pulses at least")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or inf")
    if np.any((codes < 0) | (codes > DITHER_TOP)):
        raise ValueError(f"a code lies outside 0 to {DITHER_TOP}")
    deviations = {}
    for pulse in range(1, codes.size):
        if codes[pulse] == codes[pulse - 1]:
            continue
        if pulse + 1 >= codes.size or codes[pulse + 1] != codes[pulse]:
            raise ValueError(f"the change to code {codes[pulse]} at pulse {pulse} is not held "
                             "for a second pulse")
        deviations[pulse] = delays[pulse] - delays[pulse + 1]
    if not deviations:
        raise ValueError("the codes never change")
    worst = max(deviations.values(), key=abs)
    return float(worst), deviations


def measure_memory(ctx, dut, band):
    """Start delay of each dither code just after a change against the same code held"""
    codes = memory_codes()
    spice.log(f"memory run: N 16 (c {band}), codes {' '.join(map(str, codes))}, u moved "
              + " and ".join(f"{delay * 1e12:.0f} ps" for delay in MEMORY_CHANGES)
              + " after the reference falls")
    data = run(ctx, memory_deck(ctx, dut, band, codes), "memory")
    level = ARRIVAL_LEVEL * ctx.vdd
    worst = 0.0
    for index, delay in enumerate(MEMORY_CHANGES):
        stages = [data[f"v(xdac{index}.xflop{k}.x)"] for k in range(8)]
        delays = pulse_delays(data["time"], data[f"v(start{index})"], stages, level, len(codes))
        deviation, each = memory_deviation(codes, delays)
        spice.log(f"u moved {delay * 1e12:.0f} ps after the fall: change less held delay "
                  + " ".join(f"{codes[pulse]}:{value:+.3f}" for pulse, value in each.items())
                  + " ps")
        if abs(deviation) > abs(worst):
            worst = deviation
    return worst


def descending_bracket(errors, codes, m):
    """Bracket of boundary m-1|m from a falling ladder, each cycle approached from the one above"""
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes)
    if errors.shape != codes.shape or errors.ndim != 1 or errors.size < 2:
        raise ValueError(f"{errors.shape} errors against {codes.shape} codes")
    if not np.all(np.isfinite(errors)) or np.any(np.diff(errors) >= 0):
        raise ValueError(f"the ladder does not fall: {np.round(errors, 2)}")
    if codes[0] < m:
        raise ValueError(f"the ladder starts below boundary {m} at {errors[0]:.2f} ps")
    below = np.flatnonzero(codes < m)
    if not below.size:
        raise ValueError(f"no code under {m} down to {errors[-1]:.2f} ps")
    first = below[0]
    return float(errors[first]), float(errors[first - 1])


def monotonic(errors, codes):
    order = np.argsort(errors)
    return bool(np.all(np.diff(codes[order]) >= 0))


def characterize(ctx, dut, tuned):
    """Coarse sweep, refinement of the outer and set-point boundaries, then a fine ladder"""
    codes, falls, period, _ = tuned
    falls, period, latency = calibrate(ctx, dut, codes, falls, period)
    spice.log(f"ring period {period * 1e12:.2f} ps, reference to pulse {latency * 1e12:.1f} ps")

    # coarse sweep from predicted edges
    coarse = np.linspace(LOW_PS, HIGH_PS, COARSE_POINTS)
    natural = predict_edges(falls, period, coarse.size)
    plan = dict(natural=natural, period=period, latency=latency,
                windows=window_edges(natural, period), cap=ctx.extra["max_step"])
    spice.log(f"coarse sweep of {coarse.size} cycles")
    errors, found, bubbles, energy, edges = sweep(ctx, dut, codes, plan, coarse, "coarse")

    # later runs repeat the coarse window pattern, so its own edges place them
    plan["natural"] = edges
    everything = [(errors, found)]

    # split the wide brackets, each run rising from a cycle at the bottom of the range
    for attempt in range(REFINE_RUNS):
        spans = brackets(*map(np.concatenate, zip(*everything)))
        trials, steps = staircase(spans, refined_widths(spans))
        if not trials.size:
            break
        spice.log(f"refine run {attempt + 1} at " + ", ".join(f"{e:.2f}" for e in trials)
                  + " ps")
        stem = f"refine{attempt + 1}"
        result = sweep(ctx, dut, codes, plan, np.concatenate([[LOW_PS], trials]), stem)
        if result[1][0] >= min(min(m) for m in steps):
            raise spice.SimulationError(f"{stem} started from code {result[1][0]}")
        everything.append(result[:2])
        bubbles += result[2]
    spans = brackets(*map(np.concatenate, zip(*everything)))
    trials, steps = staircase(spans, refined_widths(spans))
    if trials.size:
        raise spice.SimulationError(f"boundaries {sorted(set(sum(steps, [])))} still too wide "
                                    f"after {REFINE_RUNS} runs")
    edges = {m: 0.5 * (low + high) for m, (low, high) in spans.items()}
    if SETPOINT_CODE not in edges:
        raise spice.SimulationError(f"no set-point boundary in the coarse sweep (codes {found})")
    spice.log("coarse boundaries " + ", ".join(f"{m}: {v:.2f} ps" for m, v in edges.items()))
    steps = sorted(edges)
    if len(steps) < 3:
        raise spice.SimulationError(f"only {len(steps)} code boundaries in the sweep")
    lsb = np.polyfit(steps, [edges[m] for m in steps], 1)[0]
    spice.log(f"lsb {lsb:.3f} ps")

    # rise through the set-point bracket from the bottom of the range
    low, high = spans[SETPOINT_CODE]
    fine = np.concatenate([[LOW_PS], ladder(low, high, FINE_STEP_PS)])
    spice.log(f"fine sweep of {fine.size - 1} cycles about {edges[SETPOINT_CODE]:.2f} ps")
    fine_errors, fine_found, fine_bubbles, _, _ = sweep(ctx, dut, codes, plan, fine, "fine")
    everything.append((fine_errors, fine_found))
    if fine_found[0] >= SETPOINT_CODE:
        raise spice.SimulationError(f"the fine sweep started from code {fine_found[0]}")
    # every cycle so far was approached from below, so the ladder narrows the same bracket
    rising = brackets(*map(np.concatenate, zip(*everything))).get(SETPOINT_CODE)
    if rising is None:
        raise spice.SimulationError(f"no set-point boundary in the fine sweep (codes {fine_found})")
    low, high = rising
    if high - low > 1.5 * FINE_STEP_PS:
        raise spice.SimulationError(f"the fine sweep left {low:.2f} to {high:.2f} ps open")
    setpoint = 0.5 * (low + high)
    spice.log(f"set-point boundary from below {setpoint:.2f} ps")

    # come down from the top of the range through the set-point, further if it is not passed
    check_bubbles = 0
    ladder_errors, ladder_codes = [], []
    for index, (first, step, count) in enumerate(DESCENTS):
        descent = setpoint + first - step * np.arange(count)
        check = np.concatenate([[HIGH_PS], descent])
        stem = "check" if index == 0 else f"check{index + 1}"
        check_errors, check_found, bubbles_here, _, _ = sweep(ctx, dut, codes, plan, check, stem)
        check_bubbles += bubbles_here
        if check_found[0] < SETPOINT_CODE:
            raise spice.SimulationError(f"{stem} started from code {check_found[0]}")
        spice.log("from above: " + ", ".join(f"{e:.2f} ps code {c}" for e, c in
                                             zip(check_errors[1:], check_found[1:])))
        ladder_errors.append(check_errors[1:])
        ladder_codes.append(check_found[1:])
        if np.any(check_found[1:] < SETPOINT_CODE):
            break
    low, high = descending_bracket(np.concatenate(ladder_errors), np.concatenate(ladder_codes),
                                   SETPOINT_CODE)
    hysteresis = setpoint - 0.5 * (low + high)
    spice.log(f"set-point boundary from above {0.5 * (low + high):.2f} ps, hysteresis "
              f"{hysteresis:.2f} ps")
    bubbles += fine_bubbles + check_bubbles

    all_errors, all_found = map(np.concatenate, zip(*everything))
    return dict(codes=codes, period=period, lsb=lsb, setpoint=setpoint, edges=edges,
                hysteresis=hysteresis, monotonic=monotonic(all_errors, all_found),
                bubbles=bubbles, energy=energy, plan=plan)


def trim_code(setpoint, step, base=TRIM_MID, target=SETPOINT_PS):
    """Trim code whose boundary lies nearest target, from the boundary at code base and the step"""
    if not (np.isfinite(setpoint) and np.isfinite(step)) or step <= 0:
        raise ValueError(f"no trim code from a set-point of {setpoint} and a step of {step}")

    # a higher code delays the start, so the boundary moves up by one step a code
    code = base + round((target - setpoint) / step)
    return int(min(max(code, 0), TRIM_TOP))


def boundary_at(ctx, dut, codes, plan, center, stem, ladders):
    """Set-point boundary and the last plan, from rising ladders each about the last bracket

    The boundary is None when a ladder misses it or the last bracket stays wider than 1.5 steps.
    """
    errors, found = [], []
    boundary = None
    for index, (half, step) in enumerate(ladders):
        rungs = np.concatenate([[LOW_PS], ladder(center - half, center + half, step)])
        name = stem if index == 0 else f"{stem}_{index + 1}"
        run_errors, run_found, _, _, edges = sweep(ctx, dut, codes, plan, rungs, name)
        if run_found[0] >= SETPOINT_CODE:
            raise spice.SimulationError(f"{name} started from code {run_found[0]}")

        # Later ladders repeat this run's window pattern, so its own edges place them. A longer
        # ladder keeps the planned edges beyond them.
        plan = dict(plan, natural=np.concatenate([edges, plan["natural"][edges.size:]]))

        # bracket over every ladder so far, each rung approached from below
        errors.append(run_errors[1:])
        found.append(run_found[1:])
        bracket = brackets(np.concatenate(errors), np.concatenate(found)).get(SETPOINT_CODE)
        if bracket is None or bracket[0] >= bracket[1]:
            return None, plan
        center = 0.5 * (bracket[0] + bracket[1])
        boundary = center if bracket[1] - bracket[0] <= 1.5 * step else None
    return boundary, plan


def trimmed_setpoint(ctx, dut, codes, plan, predicted, stem):
    """Boundary at the trim code, from a narrow ladder, else from a wide one and a narrow one"""
    found, _ = boundary_at(ctx, dut, codes, plan, predicted, stem, [NARROW_LADDER])
    if found is None:
        spice.log(f"{stem}: no boundary within {NARROW_LADDER[0]} ps of {predicted:.2f} ps, "
                  "widening")
        found, _ = boundary_at(ctx, dut, codes, plan, predicted, f"{stem}_wide", WIDE_LADDERS)
    if found is None:
        raise spice.SimulationError(f"{stem}: no set-point boundary within "
                                    f"{WIDE_LADDERS[0][0]} ps of {predicted:.2f} ps")
    return found


def band_setpoint(ctx, dut, tuned, ndiv, trim, step):
    """Trim code and trimmed boundary at another band, starting from the code of N = 16"""
    (_, fine), _, _, bands = tuned
    period, falls = free_run(ctx, dut, (bands[ndiv], fine), f"tune_n{ndiv}")
    falls, period, latency = calibrate(ctx, dut, (bands[ndiv], fine, trim), falls, period,
                                       f"idle_n{ndiv}")
    ladders = (NARROW_LADDER, BAND_LADDER) + WIDE_LADDERS
    count = 2 + max(math.ceil(2 * half / step) for half, step in ladders)
    natural = predict_edges(falls, period, count)
    plan = dict(natural=natural, period=period, latency=latency,
                windows=window_edges(natural, period), cap=ctx.extra["max_step"])
    spice.log(f"N {ndiv}: coarse code {bands[ndiv]}, ring period {period * 1e12:.2f} ps")

    # read the boundary at the code of N = 16 in wide steps, then settle the trim again
    found, plan = boundary_at(ctx, dut, (bands[ndiv], fine, trim), plan, SETPOINT_PS,
                              f"n{ndiv}_d{trim}", [BAND_LADDER])

    # Run the ladder again on its own edges, because the first rungs at a new band can land up to
    # 2.8 ps off the plan, then step it out by its own span, above first.
    for shift in (0.0, 2 * BAND_LADDER[0], -2 * BAND_LADDER[0]):
        if found is not None:
            break
        spice.log(f"N {ndiv}: no boundary within {BAND_LADDER[0]} ps of {SETPOINT_PS} ps, "
                  f"trying {SETPOINT_PS + shift:+.1f} ps")
        found, plan = boundary_at(ctx, dut, (bands[ndiv], fine, trim), plan, SETPOINT_PS + shift,
                                  f"n{ndiv}_d{trim}_{('again', 'up', 'down')[int(np.sign(shift))]}",
                                  [BAND_LADDER])
    if found is None:
        raise spice.SimulationError(f"N {ndiv}: no set-point boundary within "
                                    f"{3 * BAND_LADDER[0]} ps of {SETPOINT_PS} ps")
    code = trim_code(found, step, base=trim)
    predicted = found + (code - trim) * step
    spice.log(f"N {ndiv}: boundary {found:.2f} ps at trim code {trim}, so code {code}, "
              f"predicted {predicted:.2f} ps")
    return code, trimmed_setpoint(ctx, dut, (bands[ndiv], fine, code), plan, predicted,
                                  f"trimmed_n{ndiv}")


def trimmed_sweeps(ctx, dut, tuned, step):
    """Untrimmed figures at mid-code, then the trim code and the boundary at it, and other bands"""
    result = characterize(ctx, dut, tuned)

    # settle the trim as the sequencer does, then read the boundary at that code
    trim = trim_code(result["setpoint"], step)
    predicted = result["setpoint"] + (trim - TRIM_MID) * step
    spice.log(f"trim code {trim}, boundary predicted at {predicted:.2f} ps")
    coarse, fine = result["codes"]
    setpoint = trimmed_setpoint(ctx, dut, (coarse, fine, trim), result["plan"], predicted,
                                "trimmed")
    spice.log(f"set-point boundary at trim code {trim}: {setpoint:.2f} ps")
    bands = {}
    if ctx.corner == "tt":
        for ndiv in (13, 19):
            bands[ndiv] = band_setpoint(ctx, dut, tuned, ndiv, trim, step)
            spice.log(f"N {ndiv}: set-point boundary at trim code {bands[ndiv][0]}: "
                      f"{bands[ndiv][1]:.2f} ps")
    return result, trim, setpoint, bands


def main():
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="tdc")

    # rerun the sweeps at another step cap to check the chosen one
    parser = argparse.ArgumentParser()
    parser.add_argument("--max-step", default=CORNER_MAX_STEP.get(ctx.corner, MAX_STEP))
    parser.add_argument("--only", choices=("dac",))
    args = parser.parse_known_args(sys.argv[1:])[0]
    ctx.extra["max_step"] = args.max_step
    dut = ["dco.sp", "tdc.sp"]
    spice.log(f"corner {ctx.label}, run folder {ctx.run_dir}")
    tuned = tune(ctx, dut)

    # start-delay DACs first, on their own short run
    dacs = measure_dacs(ctx, dut, tuned[3])
    for name, value in dac_figures_printed(dacs):
        spice.figure(name, value)
    spice.figure("dither_memory_ps", measure_memory(ctx, dut, tuned[3][16]))
    if args.only == "dac":
        spice.finish(ctx)
        return

    # Start the sweeps again when one of them had to shrink the step cap, because its reference
    # edges were placed on ring edges from a run at the larger cap (seen at ff).
    for attempt in range(len(spice.RERUN_CAPS) + 1):
        spice.log(f"sweeps capped at {ctx.extra['max_step']}")
        try:
            result, trim, setpoint, bands = trimmed_sweeps(ctx, dut, tuned, dacs["trim_step_ps"])
            break
        except StepCapChanged as error:
            spice.log(f"{error}, so the sweeps start again")
    else:
        raise spice.SimulationError("the step cap kept shrinking under the sweeps")
    if result["bubbles"]:
        spice.log(f"{result['bubbles']} words with bubbles")
    stage = result["period"] / 10

    spice.figure("lsb_ps", result["lsb"])
    spice.figure("setpoint_untrimmed_ps", result["setpoint"])
    spice.figure("trim_code", trim)
    spice.figure("setpoint_ps", setpoint)
    spice.figure("setpoint_error_ps", setpoint - SETPOINT_PS)
    for ndiv, (code, boundary) in bands.items():
        spice.figure(f"trim_code_n{ndiv}", code)
        spice.figure(f"setpoint_error_ps_n{ndiv}", boundary - SETPOINT_PS)
    spice.figure("hysteresis_ps", result["hysteresis"])
    spice.figure("lsb_over_stage", result["lsb"] * 1e-12 / stage)
    spice.figure("monotonic", 1.0 if result["monotonic"] else 0.0)
    spice.figure("power_mw", result["energy"] * 250e6 * 1e3)
    spice.finish(ctx)


if __name__ == "__main__":
    main()
