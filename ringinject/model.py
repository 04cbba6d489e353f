"""Loop model: block fits on transistors and the ngspice model deck

fit(ctx, ndiv) measures the blocks at ctx's corner and returns a dict of fitted numbers that
json can write. run(ctx, fits, scenario) runs model/loop.sp with those numbers and returns one
entry a reference cycle. The functions below them turn those arrays into the bench's figures.
"""

import dataclasses
import importlib.util
import json
import re
import shutil
import string
import subprocess
from pathlib import Path

import numpy as np
from scipy import optimize

from ringinject import measure, spice

ROOT = spice.ROOT
MODEL = ROOT / "model"
FREF = 250e6
TREF_PS = 1e12 / FREF
BANDS = 64
CODES = 128

# set-point after trim: the trim steps d until the pulse advances the ring by this much
ADVANCE_TARGET_PS = 4.5
SETPOINT_CODE = 2
TRIM_BITS = 6
TRIM_MID = 32
TRIM_TOP = 63
DAC_CODES = ((TRIM_MID, 0), (TRIM_MID, 7), (0, 0), (TRIM_TOP, 0))

# model pulse: a trapezoid of 1 ps edges and 2 ps top, centred on the pulse time t0
PULSE_EDGE_PS = 1.0
PULSE_TOP_PS = 2.0
PULSE_AREA_PS = PULSE_EDGE_PS + PULSE_TOP_PS

# TDC start window, closed before the pulse so the reading is the natural edge. LEAD_PS is the
# time from where the hold lets go to t0.
SAMPLE_OPEN_PS = (-5.5, -5.0)
SAMPLE_CLOSE_PS = (-4.0, -3.5)
LEAD_PS = 3.79

SAMPLE_AREA_PS = (SAMPLE_CLOSE_PS[0] - SAMPLE_OPEN_PS[1]) + (SAMPLE_OPEN_PS[1] - SAMPLE_OPEN_PS[0])


def ring_start_ps():
    """How long before the pulse a frozen ring has run, in whole-speed ps, when the pulse comes

    The oscillator's speed is twice the share of the first start window that has passed, up
    to one.
    """
    time = np.linspace(SAMPLE_OPEN_PS[0], 0.0, 20001)
    window = np.interp(time, [SAMPLE_OPEN_PS[0], SAMPLE_OPEN_PS[1], SAMPLE_CLOSE_PS[0],
                              SAMPLE_CLOSE_PS[1]], [0.0, 1.0, 1.0, 0.0])
    share = np.concatenate([[0.0], np.cumsum((window[1:] + window[:-1]) / 2 * np.diff(time))])
    speed = np.minimum(2 * share / SAMPLE_AREA_PS, 1.0)
    return float(np.sum((speed[1:] + speed[:-1]) / 2 * np.diff(time)))

# The pulse cannot pull an edge that has started rising; the advance is cut off that far
# before half a period, over CUT_WIDTH_PS. The scan never pairs there, so this is not fitted.
CUT_WIDTH_PS = 4.0

REF_EDGE_PS = 15.0
CODE_EDGE = "15p"
FIRST_EDGE_PS = 1000.0
STEP = "25p"

# DCO fit points: bands at mid fine code over the whole range, and both fine ends of the
# bands about N = 13, 16 and 19
SPAN_BANDS = (0, 9, 18, 27, 36, 45, 54, 63)
MID_FINE = 64
FIT_RATIOS = (13, 16, 19)

# injection scan, aimed at e in ps about the set-point and up the curve
SCAN_AIMS_PS = (-12.0, -7.5, -4.5, -1.5, 2.0, 8.0, 20.0)

# TDC taps and code buffer
TAP_STEP = "1p"

# The boundary ladders run at the TDC bench's cap for ff at every corner: at its 2 ps a ladder
# stopped on a too-small time step at tt, and the rerun and fresh start at 1.6 ps cost more
# than the smaller cap.
BOUNDARY_STEP = "1.6p"

# One rising ladder (half span, step) about the fitted e*, and the same ladder stepped out by its
# own span above and then below where it finds no boundary. With junctions on every device the
# untrimmed boundary sits up to about 6 ps above e* (ss), and half a step is inside the quarter LSB
# that the trim and the loop bench's boundary check need.
BOUNDARY_LADDER = (3.5, 0.5)


# ------------------------------------------------------------------ fits on transistors

def load_bench(name):
    """A bench script of benches/ as a module, for its functions"""
    path = ROOT / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sub_context(ctx, folder):
    """ctx with its own run folder, so each fit's decks stay apart"""
    run_dir = (ctx.run_dir / folder).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(ctx, run_dir=run_dir, header=Path(ctx.header).resolve(),
                               netlist=Path(ctx.netlist).resolve())


def period_terms(coarse, fine):
    """Columns of the period fit: 1, c, c^2, f, c f, f^2"""
    coarse = np.asarray(coarse, dtype=float)
    fine = np.asarray(fine, dtype=float)
    return np.stack([np.ones_like(coarse), coarse, coarse ** 2, fine, coarse * fine, fine ** 2],
                    axis=-1)


def period_ps(fits, coarse, fine):
    """Fitted free-running period in ps at the codes"""
    return period_terms(coarse, fine) @ np.asarray(fits["period_coefficients"])


def codes_for(fits, ndiv, slow_ps=0.0):
    """Band whose mid fine code lies nearest the target, and the fine code (a real number) at
    which the ring runs slow_ps slow a reference cycle"""
    target = (TREF_PS + slow_ps) / ndiv
    bands = np.arange(BANDS)
    middle = period_ps(fits, bands, np.full(BANDS, MID_FINE))
    band = int(bands[np.argmin(np.abs(middle - target))])
    codes = np.linspace(-64.0, CODES + 63.0, 4 * (CODES + 127) + 1)
    periods = period_ps(fits, np.full(codes.size, band), codes)
    if np.any(np.diff(periods) <= 0):
        raise ValueError(f"the fitted period does not rise with the fine code in band {band}")
    return band, float(np.interp(target, periods, codes))


def fit_dco(ctx):
    """Period against the codes from free runs of the DCO, fitted by least squares"""
    dco = load_bench("dco")
    sub = sub_context(ctx, "fit_dco")
    kit = dco.kit_include(sub)

    def guess(band, fine):
        share = (band + fine / CODES * 1.9) / BANDS
        return 150e-12 + share * 360e-12

    runs = [((band, MID_FINE), band, MID_FINE, guess(band, MID_FINE)) for band in SPAN_BANDS]
    spice.log(f"dco fit: {len(runs)} bands at fine code {MID_FINE}")
    span = dco.simulate(sub, kit, runs, dco.SWEEP_PERIODS, 3, "span", dco.SWEEP_STEP)
    coarse = np.array([key[0] for key in span], dtype=float)
    middle = np.array([value[0] for value in span.values()]) * 1e12

    # bands about each target, from the span by interpolation
    order = np.argsort(coarse)
    near = set()
    for ratio in FIT_RATIOS:
        band = int(round(np.interp(TREF_PS / ratio, middle[order], coarse[order])))
        near.add(min(max(band, 0), BANDS - 1))
    runs = [((band, fine), band, fine, guess(band, fine)) for band in sorted(near)
            for fine in (0, CODES - 1)]
    spice.log(f"dco fit: both fine ends of bands {', '.join(map(str, sorted(near)))}")
    ends = dco.simulate(sub, kit, runs, dco.SWEEP_PERIODS, 3, "ends", dco.SWEEP_STEP)

    points = {**span, **ends}
    keys = sorted(points)
    coarse = np.array([key[0] for key in keys], dtype=float)
    fine = np.array([key[1] for key in keys], dtype=float)
    measured = np.array([points[key][0] for key in keys]) * 1e12

    # weight the fine ends, which set Kfine, above the span, which only picks bands
    weights = np.where((fine == 0) | (fine == CODES - 1), 4.0, 1.0)
    terms = period_terms(coarse, fine)

    # Fit without the f^2 term, because the fine bank is linear in its code. A free f^2 term
    # took up the coarse misfit at ss and made the period fall with the fine code.
    linear = terms[:, :5]
    coefficients, *_ = np.linalg.lstsq(linear * weights[:, None], measured * weights, rcond=None)
    coefficients = np.append(coefficients, 0.0)
    error = terms @ coefficients - measured
    for (band, code), value, miss in zip(keys, measured, error):
        spice.log(f"  c {band:2d} f {code:3d}: {value:8.2f} ps, fit {miss:+.3f} ps")
    fits = {"period_coefficients": [float(value) for value in coefficients],
            "dco_points": [[int(b), int(f), float(t)] for (b, f), t in zip(keys, measured)],
            "fit_period_rms_ps": float(np.sqrt(np.mean(error ** 2))),
            "fit_period_max_pct": float(np.max(np.abs(error / measured)) * 100)}
    return fits


def pulse_flow(parameters, errors_ps, cut_ps, steps=48):
    """Advance that the model's pulse gives at each e, integrating the phase as the oscillator
    does: the push is taken at the ring's present e, which falls with time and with the advance
    already made"""
    slope, knee, centre = parameters
    errors_ps = np.asarray(errors_ps, dtype=float)
    start = -(PULSE_EDGE_PS + PULSE_TOP_PS / 2)
    span = -2 * start
    dt = span / steps
    advance = np.zeros_like(errors_ps)

    def rate(time, made):
        level = (PULSE_TOP_PS / 2 + PULSE_EDGE_PS - abs(time)) / PULSE_EDGE_PS
        weight = min(max(level, 0.0), 1.0) / PULSE_AREA_PS
        error = errors_ps - time - made
        return weight * push_ps(error, slope, knee, centre, cut_ps)

    time = start
    for _ in range(steps):
        k1 = rate(time, advance)
        k2 = rate(time + dt / 2, advance + dt / 2 * k1)
        k3 = rate(time + dt / 2, advance + dt / 2 * k2)
        k4 = rate(time + dt, advance + dt * k3)
        advance = advance + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        time += dt
    return advance


def push_ps(error, slope, knee, centre, cut_ps):
    """The oscillator's phase-sensitivity function, in ps of advance for a whole pulse"""
    error = np.asarray(error, dtype=float)
    soft = slope * knee * np.logaddexp(0.0, (error - centre) / knee)
    return soft / (1 + np.exp(np.clip((error - cut_ps) / CUT_WIDTH_PS, -60, 60)))


def fit_advance(errors_ps, advances_ps, cut_ps):
    """slope, knee and centre of the push so that the model's pulse gives the measured A(e)"""
    errors_ps = np.asarray(errors_ps, dtype=float)
    advances_ps = np.asarray(advances_ps, dtype=float)
    if errors_ps.size < 4 or errors_ps.size != advances_ps.size:
        raise ValueError(f"{errors_ps.size} points of A(e), at least 4 are needed")
    if not (np.all(np.isfinite(errors_ps)) and np.all(np.isfinite(advances_ps))):
        raise ValueError("A(e) holds NaN")

    def miss(parameters):
        return pulse_flow(parameters, errors_ps, cut_ps) - advances_ps

    result = optimize.least_squares(miss, x0=(0.6, 5.0, -3.0),
                                    bounds=([0.05, 0.3, -60.0], [2.0, 40.0, 40.0]))
    if not result.success:
        raise ValueError(f"the A(e) fit did not converge: {result.message}")
    return tuple(float(value) for value in result.x), miss(result.x)


def setpoint_from_fit(parameters, cut_ps, target_ps=ADVANCE_TARGET_PS):
    """e where the model's pulse advances the ring by target_ps, and the slope b there"""
    def gap(error):
        return pulse_flow(parameters, [error], cut_ps)[0] - target_ps

    low, high = -60.0, 40.0
    if gap(low) > 0 or gap(high) < 0:
        raise ValueError(f"no e between {low} and {high} ps gives an advance of {target_ps} ps")
    error = optimize.brentq(gap, low, high, xtol=1e-4)
    step = 0.25
    slope = (pulse_flow(parameters, [error + step], cut_ps)[0]
             - pulse_flow(parameters, [error - step], cut_ps)[0]) / (2 * step)
    return float(error), float(slope)


def fit_injection(ctx, fits, ndiv):
    """A(e) on the DCO with pulse_gen and inj_nmos at the codes for N, through the injection
    bench's own runs"""
    injection = load_bench("injection")
    sub = sub_context(ctx, "fit_injection")
    bench = injection.Bench(sub)
    coarse, fine = codes_for(fits, ndiv)
    bench.coarse, bench.fine = coarse, int(np.clip(round(fine), 0, CODES - 1))
    bench.target = TREF_PS * 1e-12 / ndiv
    spice.log(f"injection fit at c {bench.coarse} f {bench.fine} for N = {ndiv}")

    # free run at the codes, settle, time the pulse, then one run a pulse
    bench.free_run("tune", keep_state=True)
    bench.settle()
    bench.enable_run()
    bench.schedule_run()
    found = injection.scan(bench, list(SCAN_AIMS_PS))
    points = [(error * 1e12, advance * 1e12, edges) for error, advance, edges in found
              if edges is not None and np.isfinite(advance)]
    if len(points) < 5:
        raise spice.SimulationError(f"only {len(points)} injection runs paired, 5 are needed")
    errors = np.array([point[0] for point in points])
    advances = np.array([point[1] for point in points])
    width = float(np.median([point[2]["width"] for point in points])) * 1e12
    period = bench.period * 1e12
    cut = period / 2 - width
    parameters, misses = fit_advance(errors, advances, cut)
    for error, advance, miss in zip(errors, advances, misses):
        spice.log(f"  e {error:7.2f} ps  A {advance:6.2f} ps  fit {miss:+.3f} ps")
    setpoint, strength = setpoint_from_fit(parameters, cut)
    return {"advance_points": [[float(e), float(a)] for e, a in zip(errors, advances)],
            "slope": parameters[0], "knee": parameters[1], "centre": parameters[2],
            "cut_ps": cut, "pulse_width_ps": width, "pulse_delay_ps": bench.latency * 1e12,
            "injection_period_ps": period,
            "fit_advance_max_error_ps": float(np.max(np.abs(misses))),
            "setpoint_ps": setpoint, "strength": strength}


def tdc_deck(ctx, coarse, dac_codes=DAC_CODES):
    """tdc_taps driven by a start edge, a kit buffer driving a code net, and the start-delay
    DACs in front of copies of the taps at the codes that give their steps"""
    vdd = ctx.vdd
    levels = {f"c{bit}": (coarse >> bit) & 1 for bit in range(6)}
    lines = [spice.deck_head(ctx, "* model fit: tdc taps, start-delay DACs and code buffer"),
             "Vss vss 0 0", f"Vdd vdd 0 {vdd}", f"Vsrc vdd_src 0 {vdd}"]
    for name, level in levels.items():
        lines.append(f"V{name} {name}_set 0 {vdd * level:.4f}")
        lines.append(f"Xbuffer_{name} vss vdd_src {name}_set {name} HB1xp67_ASAP7_75t_R")
    lines += [
        f"Vstart start_src 0 PWL(0 0 200p 0 215p {vdd} 600p {vdd} 615p 0)",
        spice.junctions("Nstart_n start start_mid vss vss nmos_lvt l=20n nfin=4\n"
                        "Nstart_p start start_mid vdd vdd pmos_lvt l=20n nfin=4\n"
                        "Nmid_n start_mid start_src vss vss nmos_lvt l=20n nfin=1\n"
                        "Nmid_p start_mid start_src vdd vdd pmos_lvt l=20n nfin=1"),
        "Xtaps vdd vss start c5 c4 c3 c2 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 tdc_taps",
        "".join(f"Cw_tap{i} tap{i} vss {{cwire*cap_scale}}\n" for i in range(8)),
        "Cw_start start vss {cwire*cap_scale}",
        f"Vcode code_src 0 PWL(0 0 300p 0 315p {vdd})",
        "Xcode vss vdd_src code_src code HB1xp67_ASAP7_75t_R",
        "Cw_code code vss {cwire*cap_scale}",
        "Ccode_load code vss {2f*cap_scale}",
    ]

    # The DACs take their start from pulse_gen, because their step depends on the start edge.
    lines += [f"Vref ref_src 0 PWL(0 0 200p 0 215p {vdd})",
              "Xref vss vdd_src ref_src ref HB1xp67_ASAP7_75t_R",
              "Cw_ref ref vss {cwire*cap_scale}"]
    for index, (trim, dither) in enumerate(dac_codes):
        trim_nets = " ".join("vdd" if (trim >> bit) & 1 else "vss"
                             for bit in range(TRIM_BITS - 1, -1, -1))
        dither_nets = " ".join("vdd" if (dither >> bit) & 1 else "vss" for bit in range(2, -1, -1))
        taps = " ".join(f"dac{index}_tap{i}" for i in range(7, -1, -1))
        lines += [
            f"Xpulse{index} vdd vss ref vdd c5 c4 c3 c2 c1 c0 pulse{index} dac{index}_start pulse_gen",
            f"Xdither{index} vdd vss dac{index}_start c5 c4 c3 c2 {dither_nets} dac{index}_u "
            "tdc_dither",
            f"Xtrim{index} vdd vss dac{index}_u {trim_nets} dac{index}_t tdc_trim",
            spice.junctions(f"Ndummy{index}_n vss dac{index}_t vss vss nmos_lvt l=20n nfin=2\n"
                            f"Ndummy{index}_p vdd dac{index}_t vdd vdd pmos_lvt l=20n nfin=2"),
            f"Xtaps{index} vdd vss dac{index}_t c5 c4 c3 c2 {taps} tdc_taps",
            "".join(f"Cw_dac{index}_{net} {net} vss {{cwire*cap_scale}}\n" for net in
                    (f"pulse{index}", f"dac{index}_start", f"dac{index}_u", f"dac{index}_t")),
        ]
    dac_vectors = " ".join(f"v(dac{index}_start) " + " ".join(f"v(dac{index}_tap{i})"
                                                              for i in range(8))
                           for index in range(len(dac_codes)))
    lines += [
        ".ic v(start)=0 v(start_mid)={vdd}",
        ".control",
        f"tran 0.1p 800p 0 {TAP_STEP} uic",
        "write taps.raw v(start) v(code) " + " ".join(f"v(tap{i})" for i in range(8))
        + " " + dac_vectors,
        ".endc", ".end", ""]
    return "\n".join(lines)


def fit_tdc(ctx, fits, ndiv):
    """LSB from the tap delays at the band for N, the kit buffer delay of a code, and the steps
    of the start-delay DACs at that band"""
    dac_codes = DAC_CODES
    sub = sub_context(ctx, "fit_tdc")
    coarse, _ = codes_for(fits, ndiv)
    netlist = Path(sub.netlist).read_text(errors="replace").lower()
    deck = tdc_deck(sub, coarse, dac_codes)
    if "hb1xp67_asap7_75t_r" not in netlist:
        kit = sub.run_dir / "kit_cells.spice"
        kit.write_text(spice.kit_subckts(["HB1xp67_ASAP7_75t_R"]))
        deck = deck.replace(".options klu", f".options klu\n.include {kit}", 1)
    spice.run(sub, deck, "taps")
    waves = spice.read_raw(sub.run_dir / "taps.raw")
    half = ctx.vdd / 2
    time = waves["time"]

    def falls_after(start_name, tap_name):
        start = measure.crossings(time, waves[start_name], half, "rise")
        if start.size < 1:
            raise spice.SimulationError(f"{start_name} never rose")
        result = []
        for index in range(8):
            falls = measure.crossings(time, waves[tap_name.format(index)], half, "fall")
            falls = falls[falls > start[0]]
            if falls.size < 1:
                raise spice.SimulationError(f"{tap_name.format(index)} never fell after the "
                                            "start edge")
            result.append((falls[0] - start[0]) * 1e12)
        return np.array(result)

    taps = falls_after("v(start)", "v(tap{})")
    steps = np.diff(taps)
    if np.any(steps <= 0):
        raise spice.SimulationError(f"the taps are not in order: {np.round(taps, 2)}")
    code = measure.crossings(time, waves["v(code)"], half, "rise")
    if code.size < 1:
        raise spice.SimulationError("the code buffer never switched")
    delay = (code[0] - 307.5e-12) * 1e12
    lsb = float(steps.mean())
    spice.log(f"tdc taps at c {coarse}: steps {' '.join(f'{s:.2f}' for s in steps)} ps")

    # Reduce the DAC copies with the TDC bench's own reduction, whose trim and dither cases
    # are keyed at N = 16; here that key stands for the band of this fit.
    bench = load_bench("tdc")
    falls = {(16, *codes): falls_after(f"v(dac{index}_start)", f"v(dac{index}_tap{{}})")
             for index, codes in enumerate(dac_codes)}
    dacs = bench.dac_figures(falls)
    span = dacs["dither_span_lsb"]
    dither = span * bench.arrival_lsb(falls[16, TRIM_MID, 0]) / bench.DITHER_TOP
    spice.log(f"start-delay DACs at c {coarse}: trim {dacs['trim_step_ps']:.3f} ps a step, "
              f"dither {dither:.3f} ps a step ({span:.3f} LSB over its 7 steps)")
    return {"lsb_ps": lsb, "lsb_spread_pct": float((steps.max() - steps.min()) / lsb * 100),
            "taps_ps": [float(value) for value in taps - taps[1]], "code_delay_ps": float(delay),
            "trim_step_cell_ps": dacs["trim_step_ps"], "dither_step_cell_ps": dither,
            "dither_span_cell_lsb": span}


def fit_tdc_boundary(ctx, fits, ndiv):
    """Set-point boundary of the TDC at mid trim, in e, from a rising ladder on the TDC bench's deck

    The ladder holds the dither at the TDC bench's sweep code, so the boundary is moved to the
    mean of the dither's eight steps by the fitted dither step.
    """
    tdc = load_bench("tdc")
    sub = sub_context(ctx, "fit_boundary")
    sub = dataclasses.replace(sub, extra={**sub.extra, "max_step": BOUNDARY_STEP})
    dut = ["dco.sp", "tdc.sp"]
    coarse, fine = codes_for(fits, ndiv)
    codes = (coarse, int(np.clip(round(fine), 0, CODES - 1)), tdc.TRIM_MID)

    # Run the free ring, then the idle run that places the ladders on its edges, and start both
    # again where a ladder had to shrink the step cap, as the TDC bench does.
    period, falls = tdc.free_run(sub, dut, codes[:2], "tune")
    ladders = (BOUNDARY_LADDER,)
    count = 2 + max(int(np.ceil(2 * half / step)) for half, step in ladders)
    for attempt in range(len(spice.RERUN_CAPS) + 1):
        idle, idle_period, latency = tdc.calibrate(sub, dut, codes, falls, period)
        natural = tdc.predict_edges(idle, idle_period, count)
        plan = dict(natural=natural, period=idle_period, latency=latency,
                    windows=tdc.window_edges(natural, idle_period), cap=sub.extra["max_step"])
        try:
            found, plan = tdc.boundary_at(sub, dut, codes, plan, fits["setpoint_ps"], "boundary",
                                          ladders)

            # Run the ladder again on its own edges, because its first rungs can land up to
            # 2.6 ps off a plan made on the settling ring, then step it out, above first.
            for shift, name in ((0.0, "again"), (2 * BOUNDARY_LADDER[0], "up"),
                                (-2 * BOUNDARY_LADDER[0], "down")):
                if found is not None:
                    break
                spice.log(f"no boundary within {BOUNDARY_LADDER[0]} ps of "
                          f"{fits['setpoint_ps']:.2f} ps, trying "
                          f"{fits['setpoint_ps'] + shift:+.2f} ps")
                found, plan = tdc.boundary_at(sub, dut, codes, plan, fits["setpoint_ps"] + shift,
                                              f"boundary_{name}", ladders)
            break
        except tdc.StepCapChanged as error:
            spice.log(f"{error}, so the idle run and the ladders start again")
    else:
        raise spice.SimulationError("the step cap kept shrinking under the boundary ladders")
    if found is None:
        raise spice.SimulationError(f"no set-point boundary within {3 * BOUNDARY_LADDER[0]} ps "
                                    f"of {fits['setpoint_ps']:.2f} ps")
    boundary = found - (tdc.DITHER_SWEEP - tdc.DITHER_TOP / 2) * fits["dither_step_cell_ps"]
    spice.log(f"tdc boundary at c {coarse} f {codes[1]}, trim {tdc.TRIM_MID}: {found:.2f} ps at "
              f"dither {tdc.DITHER_SWEEP}, {boundary:.2f} ps over the dither")
    return {"boundary_mid_ps": float(boundary)}


def trim_for(fits, target_ps):
    """Trim code whose fitted boundary lies nearest target_ps, and that boundary"""
    tdc = load_bench("tdc")
    code = tdc.trim_code(fits["boundary_mid_ps"], fits["trim_step_ps"], target=target_ps)
    return code, fits["boundary_mid_ps"] + (code - TRIM_MID) * fits["trim_step_ps"]


def fit(ctx, ndiv, boundary=False):
    """Measure the blocks at ctx's corner for divide ratio ndiv; a dict of fitted numbers

    The DCO's period is fitted over all bands and at both fine ends about N = 13, 16 and 19.
    A(e) comes from the injection bench's runs at the codes for ndiv and is fitted with the
    oscillator's own pulse. The TDC LSB is the mean tap step at the band for ndiv. The set-point
    is the e where A(e) is ADVANCE_TARGET_PS, the trim's target, and the dither and trim steps
    are those of the start-delay DAC cells at that band. With boundary the TDC's untrimmed
    set-point boundary is read on the ring too (boundary_mid_ps).
    """
    fits = {"corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp, "ndiv": int(ndiv)}
    fits.update(fit_dco(ctx))
    fits.update(fit_injection(ctx, fits, ndiv))
    fits.update(fit_tdc(ctx, fits, ndiv))
    coarse, fine = codes_for(fits, ndiv)
    period = TREF_PS / ndiv
    kfine = (1e6 / period_ps(fits, coarse, fine + 0.5) - 1e6 / period_ps(fits, coarse, fine - 0.5))
    fits.update(coarse=coarse, fine=fine, kfine_mhz=float(-kfine),
                ps_per_code=float(ndiv * (period_ps(fits, coarse, fine + 0.5)
                                          - period_ps(fits, coarse, fine - 0.5))),
                dither_step_ps=fits["dither_step_cell_ps"], trim_step_ps=fits["trim_step_cell_ps"],
                logic_delay_ps=1.0)
    if boundary:
        fits.update(fit_tdc_boundary(ctx, fits, ndiv))
    return fits


def print_fits(fits):
    """Fitted numbers as figures on stdout"""
    names = ["fit_period_rms_ps", "fit_period_max_pct", "kfine_mhz", "ps_per_code", "slope", "knee",
             "centre", "cut_ps", "fit_advance_max_error_ps", "setpoint_ps", "strength",
             "pulse_delay_ps", "lsb_ps", "lsb_spread_pct", "dither_step_ps", "trim_step_ps",
             "dither_span_cell_lsb", "code_delay_ps"]
    for name in names:
        spice.figure(f"fit_{name}" if not name.startswith("fit_") else name, fits[name])


# ------------------------------------------------------------------ the model deck

def wave_text(points):
    """PWL pairs, a few to a continuation line"""
    words = [f"{time:.4f}p {value:.6g}" for time, value in points]
    lines = [" ".join(words[index:index + 8]) for index in range(0, len(words), 8)]
    return "\n+ ".join(lines)


def stimulus_list(scenario):
    """The scenario's stimuli as a list: none, one dict, or a list of dicts"""
    stimulus = scenario.get("stimulus")
    if not stimulus:
        return []
    if isinstance(stimulus, dict):
        return [stimulus]
    if isinstance(stimulus, list) and all(isinstance(item, dict) for item in stimulus):
        return stimulus
    raise ValueError(f"a stimulus is a dict or a list of dicts, not {stimulus!r}")


def piecewise_sum(parts):
    """Sum of piecewise-linear waves, each a list of (time, value) pairs held flat outside its
    points, as (time, value) pairs at the union of their corners"""
    times = np.unique(np.concatenate([[point[0] for point in part] for part in parts]))
    values = np.zeros(times.size)
    for part in parts:
        corner_times, corner_values = map(np.array, zip(*part))
        values += np.interp(times, corner_times, corner_values)
    return list(zip(times.tolist(), values.tolist()))


def stimulus_waves(fits, scenario, cycles):
    """The delay and detune sources of a scenario, and the reference offset of each edge that
    the delay stands for

    A reference edge late by r gives the same e as every ring edge early by r, since e is the
    difference of the two, so the reference source stays periodic and the stimulus moves the
    ring. The offsets returned are those of the reference that the delay stands for. Phase and
    frequency steps and fine steps add up; a modulation runs alone. detune_ps in the scenario
    lengthens every ring period from the start, as a ring that runs off its code's fitted
    period.
    """
    index = np.arange(cycles + 2)
    edges = FIRST_EDGE_PS + index * TREF_PS
    pulses = edges + fits["pulse_delay_ps"]
    end = pulses[-1] + TREF_PS
    offsets = np.zeros(index.size)
    delays = []
    delay = None
    base = float(scenario.get("detune_ps", 0.0))
    detune = [(0.0, base), (end, base)]
    stimuli = stimulus_list(scenario)
    for stimulus in stimuli:
        kind = stimulus.get("kind")
        at = int(stimulus.get("cycle", 0))
        if kind == "phase_step":
            size = float(stimulus["size_ps"])
            offsets = offsets + np.where(index >= at, size, 0.0)
            middle = pulses[at] - TREF_PS / 2
            delays.append([(0.0, 0.0), (middle - 25, 0.0), (middle + 25, -size)])
        elif kind == "frequency_step":
            size = float(stimulus["size_ps"])
            offsets = offsets + np.where(index >= at, (index - at) * size, 0.0)
            delays.append([(0.0, 0.0), (pulses[at], 0.0),
                           (end, -(end - pulses[at]) / TREF_PS * size)])
        elif kind == "modulation":
            if len(stimuli) > 1:
                raise ValueError("a modulation runs alone")
            begin = pulses[at]
            terms = []
            for frequency, amplitude, phase in stimulus["tones"]:
                offsets = offsets + np.where(index >= at, amplitude * (np.sin(
                    2 * np.pi * frequency * (pulses - begin) * 1e-12 + phase) - np.sin(phase)), 0.0)
                terms.append(f"{amplitude:.6g}*(sin({2 * np.pi * frequency:.9g}*(time-{begin * 1e-12:.9g})"
                             f"+{phase:.6g})-{np.sin(phase):.6g})")
            delay = "Bdelay delay 0 V=-(" + "\n+ +".join(terms) + f")*u(time-{begin * 1e-12:.9g})"
        elif kind == "fine_step":
            coarse, fine = fits["coarse"], fits["fine"]
            shift = period_ps(fits, coarse, fine + stimulus["codes"]) - period_ps(fits, coarse, fine)
            middle = pulses[at] - TREF_PS / 2
            detune = piecewise_sum([detune, [(0.0, 0.0), (middle - 5, 0.0),
                                             (middle + 5, float(shift)), (end, float(shift))]])
        else:
            raise ValueError(f"unknown stimulus {kind!r}")
    if delay is None:
        delay = "Vdelay delay 0 0"
        if delays:
            delay = f"Vdelay delay 0 PWL({wave_text(piecewise_sum(delays))})"
    return pulses, offsets, {"delay_source": delay, "detune_wave": wave_text(detune)}


def source_timing(fits):
    """PULSE timing of the reference, the injection pulse and the TDC start window"""
    centre = FIRST_EDGE_PS + fits["pulse_delay_ps"]
    return {
        "period": f"{TREF_PS:g}p",
        "ref_start": f"{FIRST_EDGE_PS - REF_EDGE_PS / 2:.4f}p", "ref_edge": f"{REF_EDGE_PS:g}p",
        "ref_high": f"{TREF_PS / 2 - REF_EDGE_PS:g}p",
        "pulse_start": f"{centre - PULSE_TOP_PS / 2 - PULSE_EDGE_PS:.4f}p",
        "pulse_edge": f"{PULSE_EDGE_PS:g}p", "pulse_top": f"{PULSE_TOP_PS:g}p",
        "sample_start": f"{centre + SAMPLE_OPEN_PS[0]:.4f}p",
        "sample_edge": f"{SAMPLE_OPEN_PS[1] - SAMPLE_OPEN_PS[0]:g}p",
        "sample_top": f"{SAMPLE_CLOSE_PS[0] - SAMPLE_OPEN_PS[1]:g}p",
    }


def compile_model(run_dir):
    """model/oscillator.va into the run folder"""
    if shutil.which("openvaf") is None:
        raise spice.SimulationError("openvaf is not on PATH")
    output = run_dir / "oscillator.osdi"
    result = subprocess.run(["openvaf", str(MODEL / "oscillator.va"), "-o", str(output)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise spice.SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return output


def compile_logic(run_dir):
    """rtl/ with the loop harness and the model harness, for d_cosim"""
    output = run_dir / "model_harness.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    sources += [ROOT / "benches" / "loop_harness.sv", ROOT / "benches" / "model_harness.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", "model_harness",
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stdout}{result.stderr}")
    return output


def preset_lines(fits, scenario):
    """preset.txt for the loop harness"""
    ndiv = scenario["ndiv"]
    lines = [f"ndiv {ndiv}"]
    if scenario["start"] == "lock":
        codes = scenario["codes"]
        lines += [f"coarse {codes['coarse']}", f"fine {codes['fine']}",
                  f"pullin {scenario.get('pullin', 2)}",
                  f"ki_mantissa {codes['ki_mantissa']}", f"ki_shift {codes['ki_shift']}",
                  f"setpoint {SETPOINT_CODE}"]
        if "trim" in codes:
            lines.append(f"trim {codes['trim']}")
        state = scenario.get("ftl_state")
        if state:
            lines += [f"state_rise {int(state['rise'])}",
                      f"state_integrator {int(state['integrator'])}"]
    return "\n".join(lines) + "\n"


def deck_text(ctx, fits, scenario, osdi, vvp, cycles):
    pulses, offsets, wave_parts = stimulus_waves(fits, scenario, cycles)
    stop = FIRST_EDGE_PS + (cycles + 0.5) * TREF_PS
    coefficients = fits["period_coefficients"]
    period = TREF_PS / scenario["ndiv"]
    frozen = scenario["start"] == "lock"
    if frozen:
        phase0 = -(scenario.get("e_start_ps", fits["setpoint_ps"]) + ring_start_ps()) / period
    else:
        phase0 = scenario.get("phase", 0.0)
    values = {
        "header": Path(ctx.header).resolve(), "osdi": osdi, "vvp": vvp, "vdd": f"{ctx.vdd:g}",
        "half": f"{ctx.vdd / 2:g}", "phase0": f"{phase0:.9g}",
        "t00": coefficients[0], "t10": coefficients[1], "t20": coefficients[2],
        "t01": coefficients[3], "t11": coefficients[4], "t02": coefficients[5],
        "slope": fits["slope"], "knee": fits["knee"], "centre": fits["centre"],
        "cut": fits["cut_ps"], "cut_width": CUT_WIDTH_PS, "pulse_area": PULSE_AREA_PS,
        "sample_area": SAMPLE_AREA_PS,
        "taps": " ".join(f"tap{index}={value:.4f}" for index, value in enumerate(fits["taps_ps"])),
        "boundary": scenario.get("tdc_boundary_ps", fits["setpoint_ps"])
        - 3.5 * fits["dither_step_ps"],
        "dither_step": fits["dither_step_ps"], "trim_step": fits["trim_step_ps"],
        "lead": LEAD_PS, "code_edge": CODE_EDGE, "step": STEP, "stop": f"{stop:.1f}p",
        **wave_parts, **source_timing(fits),
    }
    values["echo"] = "\n".join(f"echo model_{name} = {values[name]}" for name in (
        "t00", "t10", "t20", "t01", "t11", "t02", "slope", "knee", "centre", "cut", "taps",
        "boundary", "dither_step", "phase0"))
    values["frozen"] = int(frozen)
    values["halt"] = f"stop when v(locked) > {ctx.vdd / 2:g}" if scenario.get("stop_at_lock") else ""
    return string.Template((MODEL / "loop.sp").read_text()).substitute(values), pulses, offsets


LOG_COLUMNS = ["time_ps", "state", "t", "k", "r2", "f", "c", "locked", "count"]
DITHER_COLUMNS = ["u", "d"]


def read_log(path):
    """Rows of the logic's log, one a reference rising edge; u and d are read when present"""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header not in (LOG_COLUMNS, LOG_COLUMNS + DITHER_COLUMNS):
        raise spice.SimulationError(f"{path} has no header line of the expected columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header) or not re.fullmatch(r"[01]{8}", fields[2]):
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}")
        try:
            row = {"time": int(fields[0]) * 1e-12, "state": fields[1], "k": int(fields[3]),
                   "r2": int(fields[4]), "f": int(fields[5]), "c": int(fields[6]),
                   "locked": int(fields[7]), "count": int(fields[8])}
            if len(header) > len(LOG_COLUMNS):
                row.update(u=int(fields[9]), d=int(fields[10]))
        except ValueError:
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}") from None
        rows.append(row)
    if not rows:
        raise spice.SimulationError(f"{path} holds no rows")
    return rows


FTL_COLUMNS = ["time_ps", "integrator", "ki_mantissa", "ki_shift"]
INTEGRATOR_FRACTION = 16


def read_ftl_log(path):
    """The model harness's log of the FTL integrator (in fine codes) and KI, by edge time in ps"""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != FTL_COLUMNS:
        raise spice.SimulationError(f"{path} has no header line of the expected columns")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(FTL_COLUMNS) or not all(re.fullmatch(r"\d+", f) for f in fields):
            raise spice.SimulationError(f"{path} line {number} is garbled: {line!r}")
        time, integrator, mantissa, shift = (int(field) for field in fields)
        rows[time] = (integrator / 2 ** INTEGRATOR_FRACTION, mantissa, shift)
    if not rows:
        raise spice.SimulationError(f"{path} holds no rows")
    return rows


def cycle_table(rows, raw, pulses, ndiv, ftl=None):
    """One entry a reference cycle k: e at pulse k, the TDC code read from it, the codes in
    force from edge k, the state after edge k, and the ring's phase just after pulse k"""
    time = raw["time"]
    by_cycle = {}
    for row in rows:
        index = int(round((row["time"] * 1e12 - FIRST_EDGE_PS) / TREF_PS))
        if index in by_cycle:
            raise spice.SimulationError(f"two log rows for reference cycle {index}")
        by_cycle[index] = row
    cycles = [index for index in range(len(pulses))
              if index in by_cycle and index + 1 in by_cycle
              and pulses[index] * 1e-12 + 50e-12 < time[-1]]
    if not cycles or cycles != list(range(cycles[0], cycles[0] + len(cycles))):
        raise spice.SimulationError("the logic's log does not cover the run cycle by cycle")
    after = np.array([pulses[index] for index in cycles]) * 1e-12 + 20e-12
    table = {
        "cycle": np.array(cycles),
        "time_ns": np.array([by_cycle[index]["time"] * 1e9 for index in cycles]),
        "e_ps": np.interp(after, time, raw["v(e_pulse)"]),
        "phase": np.interp(after, time, raw["v(phi)"]),
        "code": np.array([by_cycle[index + 1]["k"] for index in cycles]),
        "fine": np.array([by_cycle[index]["f"] for index in cycles]),
        "coarse": np.array([by_cycle[index]["c"] for index in cycles]),
        "locked": np.array([by_cycle[index]["locked"] for index in cycles]),
        "state": [by_cycle[index]["state"] for index in cycles],
    }
    for name in DITHER_COLUMNS:
        if name in rows[0]:
            table[name] = np.array([by_cycle[index][name] for index in cycles])
    if ftl is not None:
        times = [int(round(by_cycle[index]["time"] * 1e12)) for index in cycles]
        missing = [time for time in times if time not in ftl]
        if missing:
            raise spice.SimulationError(f"the FTL log has no row for the edge at {missing[0]} ps")
        table["integrator"] = np.array([ftl[time][0] for time in times])
        table["ki_mantissa"] = np.array([ftl[time][1] for time in times])
        table["ki_shift"] = np.array([ftl[time][2] for time in times])
        table["ki"] = table["ki_mantissa"] / 2.0 ** table["ki_shift"]
    table["ndiv"] = ndiv
    return table


def run(ctx, fits, scenario, folder=None):
    """Run the model deck for a scenario; per-cycle arrays (see cycle_table)

    scenario keys:
      ndiv      divide ratio
      cycles    reference cycles to run
      start     "cold": reset, then the sequencer calibrates from scratch, the ring starting at
                phase (cycles, default 0) at time zero;
                "lock": the ring waits for the first injected pulse and meets it at e_start_ps
                (default the fitted set-point), with codes = {coarse, fine, ki_mantissa,
                ki_shift} written through the harness's preset path and pullin pulses before
                the divider restarts (default 2)
                codes may hold trim, the TDC trim code, written as the other presets are
      ftl_state  None, or {"rise": k, "integrator": value}: the FTL's integrator (16 fraction
                bits) and the code that it rounds to are loaded just after reference rise k
      tdc_boundary_ps  the TDC's set-point boundary over the dither at mid trim, in e (default
                the fitted set-point, where the trim puts it)
      stop_at_lock  end the run where lock is first asserted (default False)
      stimulus  None, or {"kind": ..., "cycle": k, ...} with kind
                "phase_step"      size_ps: every reference edge from cycle k on is later by size
                "frequency_step"  size_ps: each reference period from cycle k on is longer by size
                "fine_step"       codes: the ring's period from cycle k on is that of the fine
                                  code moved by codes (a disturbance the FTL must cancel)
                "modulation"      tones: [(hz, ps, radians), ...], reference edges moved by
                                  the sum of sines from cycle k on, each starting from zero

    The returned dict holds numpy arrays over the simulated cycles: cycle, time_ns (reference
    edge), e_ps (timing error at the pulse, positive when the ring is slow), code (the TDC code
    read from that pulse), fine and coarse (codes in force from that edge), integrator (the FTL's
    integrator after that edge, in fine codes), ki_mantissa, ki_shift and ki (KI in use, fine
    codes a TDC code), locked,
    state (list), phase (the ring's phase in cycles 20 ps after the pulse), u and d, and
    reference_ps, the reference offset of each edge that the stimulus stands for.
    """
    name = folder or f"model_{scenario['start']}"
    sub = sub_context(ctx, name)
    for stale in ("ctrl_log.txt", "ftl_log.txt", "model.raw"):
        (sub.run_dir / stale).unlink(missing_ok=True)
    osdi = compile_model(sub.run_dir)
    vvp = compile_logic(sub.run_dir)
    (sub.run_dir / "preset.txt").write_text(preset_lines(fits, scenario))
    cycles = int(scenario["cycles"])
    deck, pulses, offsets = deck_text(sub, fits, scenario, osdi, vvp, cycles)
    (sub.run_dir / "scenario.json").write_text(json.dumps(scenario, indent=1))
    spice.log(f"model run {name}: {scenario['start']} start, N = {scenario['ndiv']}, "
              f"{cycles} cycles")
    halted = (r"pause requested",) if scenario.get("stop_at_lock") else ()
    spice.run(sub, deck, "model", allowed=halted)
    rows = read_log(sub.run_dir / "ctrl_log.txt")
    raw = spice.read_raw(sub.run_dir / "model.raw")
    ftl = read_ftl_log(sub.run_dir / "ftl_log.txt")
    table = cycle_table(rows, raw, pulses, scenario["ndiv"], ftl)
    locked = [row["time"] for row in rows if row["locked"] == 1]
    table["first_lock_ns"] = locked[0] * 1e9 if locked else float("nan")
    table["reference_ps"] = offsets[table["cycle"]]
    return table


# ------------------------------------------------------------------ figures from a run

def tone_amplitudes(values, tones_per_cycle):
    """Complex amplitude of each tone (in cycles a sample) in a series, fitted together with a
    mean and a linear trend by least squares"""
    values = np.asarray(values, dtype=float)
    tones = np.asarray(tones_per_cycle, dtype=float)
    if values.ndim != 1 or values.size < 4 * max(tones.size, 1) + 2:
        raise ValueError(f"{values.size} samples are too few for {tones.size} tones")
    if not np.all(np.isfinite(values)):
        raise ValueError("the series holds NaN or inf")
    if np.any(tones <= 0) or np.any(tones >= 0.5):
        raise ValueError("tones must lie between 0 and half a cycle a sample")
    index = np.arange(values.size)
    columns = [np.ones(values.size), index / values.size]
    for tone in tones:
        columns += [np.cos(2 * np.pi * tone * index), np.sin(2 * np.pi * tone * index)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    return solution[2::2] - 1j * solution[3::2]


def ftl_transfer(table, fits, tones_hz, start, source="integrator"):
    """|H| at each tone: the FTL's period correction against the one the reference asks for

    source "integrator" takes the correction from the FTL's integrator, "fine" from the fine
    code that the ring sees, whose steps add the limit cycle's noise.
    """
    ndiv = table["ndiv"]
    slip = ndiv * period_ps(fits, table["coarse"], table[source]) - TREF_PS
    wanted = -np.diff(table["reference_ps"])
    slip = slip[1:]
    keep = table["cycle"][1:] >= start
    tones = np.asarray(tones_hz) * TREF_PS * 1e-12
    ring = tone_amplitudes(slip[keep], tones)
    asked = tone_amplitudes(wanted[keep], tones)
    return np.abs(ring / asked)


def jitter_transfer(table, tones_hz, start):
    """|JTF| at each tone: the ring's edge time after each pulse against the reference's

    The stimulus moved the ring by minus the reference offset, so the output against the
    reference that it stands for is the ring's own lag plus that offset.
    """
    ndiv = table["ndiv"]
    period = TREF_PS / ndiv
    keep = table["cycle"] >= start
    lag = (ndiv * table["cycle"][keep] - table["phase"][keep]) * period
    tones = np.asarray(tones_hz) * TREF_PS * 1e-12
    ring = tone_amplitudes(lag + table["reference_ps"][keep], tones)
    reference = tone_amplitudes(table["reference_ps"][keep], tones)
    return np.abs(ring / reference)


def bandwidth_hz(tones_hz, gains):
    """Frequency where |H| first falls through 1/sqrt(2), interpolated in log f and dB"""
    tones_hz = np.asarray(tones_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if tones_hz.size != gains.size or tones_hz.size < 2:
        raise ValueError("tones and gains must pair, at least two of them")
    if np.any(np.diff(tones_hz) <= 0):
        raise ValueError("tones must rise")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive numbers")
    level = 20 * np.log10(gains) + 10 * np.log10(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0:
        raise ValueError("the gain never falls 3 dB within the tones")
    index = below[0]
    if index == 0:
        raise ValueError("the gain is already 3 dB down at the lowest tone")
    low, high = np.log10(tones_hz[index - 1]), np.log10(tones_hz[index])
    share = level[index - 1] / (level[index - 1] - level[index])
    return float(10 ** (low + share * (high - low)))


def peaking_db(gains):
    """Largest gain in dB"""
    gains = np.asarray(gains, dtype=float)
    if gains.size == 0 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive numbers")
    return float(20 * np.log10(gains.max()))


def start_cycle(table):
    """First cycle out of reset, where the sequencer starts to calibrate"""
    running = [index for index, state in enumerate(table["state"]) if state != "RESET"]
    if not running:
        raise ValueError("the sequencer never left reset")
    return int(table["cycle"][running[0]])


def lock_time_us(table, start_cycle):
    """Time from the reference edge of start_cycle to the first edge with lock asserted"""
    first = table.get("first_lock_ns", float("nan"))
    if not np.isfinite(first):
        raise ValueError("lock was never asserted")
    cycles = np.asarray(table["cycle"])
    if start_cycle not in cycles:
        raise ValueError(f"cycle {start_cycle} is not in the run")
    start = table["time_ns"][np.searchsorted(cycles, start_cycle)]
    if first < start:
        raise ValueError("lock was asserted before the start")
    return float((first - start) / 1e3)


def tdc_gain_per_ps(table, start, least_points=64):
    """Mean TDC reading against e over the cycles from start: the slope in codes a ps

    The dither spreads each code boundary over 7/8 of an LSB, so the mean reading is linear in e
    near the set-point, and its slope is 1 / LSB as the FTL sees it. The loop's own limit cycle
    moves e by about a picosecond, which is enough spread for the fit.
    """
    keep = np.asarray(table["cycle"]) >= start
    error = np.asarray(table["e_ps"], dtype=float)[keep]
    code = np.asarray(table["code"], dtype=float)[keep]
    if error.size < least_points:
        raise ValueError(f"{error.size} cycles are too few to fit the TDC's gain")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(code))):
        raise ValueError("e or the reading holds NaN or inf")
    if np.std(error) < 0.05:
        raise ValueError(f"e spread {np.std(error):.3f} ps is too small to fit the TDC's gain")
    slope = float(np.polyfit(error, code, 1)[0])
    if slope <= 0:
        raise ValueError(f"the reading falls as e rises (slope {slope:.4f} a ps)")
    return slope


# Reference cycles from a pulse to the rising edge whose fine code carries its reading. The FTL
# selects its next code from the falling-edge capture, so the code moves one cycle after the pulse.
FTL_LATENCY = 1


def loop_equations(b, g, tones_hz, latency=FTL_LATENCY):
    """FTL transfer H and jitter transfer of the z-domain loop equations at each tone

    With L cycles of latency from the pulse to the fine code and the integral path only:
        e[k] = (1 - b) e[k-1] + s[k] - (r[k] - r[k-1])
        s[k+1] = s[k] - g e[k-L]
    H is -S over the slip that the reference asks for, and the jitter transfer is the ring's
    edge after the pulse, r + (1 - b) e, over r. The plan's figures use L = 1.
    """
    z = np.exp(2j * np.pi * np.asarray(tones_hz, dtype=float) * TREF_PS * 1e-12)
    inverse = 1 / z
    integral = g * inverse ** (latency + 1) / (1 - inverse)
    ftl = integral / (1 - (1 - b) * inverse + integral)
    denominator = (1 - inverse) * (1 - (1 - b) * inverse) + g * inverse ** (latency + 1)
    jitter = 1 - (1 - b) * (1 - inverse) ** 2 / denominator
    return ftl, jitter


def loop_bandwidth_hz(b, g, latency=FTL_LATENCY):
    """-3 dB frequency of the loop equations' FTL transfer"""
    if not (0 < b <= 1 and g > 0):
        raise ValueError(f"b {b} and g {g} are no loop")

    def level(frequency):
        return abs(loop_equations(b, g, [frequency], latency)[0][0]) - 1 / np.sqrt(2)

    low, high = 1e3, FREF / 2 * 0.999
    if level(low) < 0 or level(high) > 0:
        raise ValueError(f"the loop with b {b:.3f} and g {g:.4f} has no -3 dB point")
    return float(optimize.brentq(level, low, high, xtol=1.0))


def fit_loop_gain(b, tones_hz, gains):
    """g of the loop equations whose FTL transfer best fits the measured gains, in dB"""
    tones_hz = np.asarray(tones_hz, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if tones_hz.size != gains.size or tones_hz.size < 2:
        raise ValueError("tones and gains must pair, at least two of them")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("gains must be positive numbers")

    def miss(log_gain):
        model_gains = np.abs(loop_equations(b, np.exp(log_gain), tones_hz)[0])
        return np.sum((20 * np.log10(model_gains / gains)) ** 2)

    result = optimize.minimize_scalar(miss, bounds=(np.log(1e-4), np.log(1.0)), method="bounded",
                                      options={"xatol": 1e-6})
    gain = float(np.exp(result.x))
    if not result.success or not 1.001e-4 < gain < 0.999:
        raise ValueError(f"no loop gain fits the measured transfer (g {gain:.3g})")
    return gain
