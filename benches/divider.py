#!/usr/bin/env python3
"""Divider and retime bench"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ("div_clock", "tspc23_first", "tspc23", "tspc23_ext", "tspc23_last", "div_dout", "retime_ff",
         "div_inv", "dco_header", "dco_stage", "dco_fine", "multi_nmos")
KIT_CELLS = ("BUFx4_ASAP7_75t_R", "HB1xp67_ASAP7_75t_R")
INCLUDES = ("divider.sp", "retime.sp")

# The DCO's highest frequency plus 10 %, in GHz. The top band with junctions runs at 7.17, 5.58
# and 8.88 GHz at tt, ss and ff, all at 0 C and fine code 0, so these sit 0.2 to 8 % above that
# plus 10 %.
FMAX_GHZ = {"tt": 7.9, "ss": 6.6, "ff": 9.8}

FREF = 250e6
WINDOW_RATIOS = tuple(range(13, 20))
FMAX_RATIOS = (8, 13, 19, 31)
WINDOWS = 1
FIT_LOADS = (5e-15, 25e-15)
TUNE_TOLERANCE = 0.02
ALIGN_TOLERANCE = 1e-12
CALIBRATE_STOP = 1.4e-9
RELEASE_AFTER = 0.5e-9
DELAY_PULSE = 1.0e-9
FIRST_PULSE = (0.05e-9, 0.2e-9)
DIV_RST_FALL = 0.3e-9
CLOCK_DELAY = 0.1e-9
EDGE = 15e-12

# Against 1 ps at ss, a 4 ps cap changed no count and moved the timing figures by at most
# 0.6 ps, to the pessimistic side (doc/divider.md).
MAX_STEP = "4p"
# The fmax clock runs up to 9.2 GHz (ff), and its deck stopped on a too-small time step with
# 4 ps and 2 ps caps at tt and ff in a sign-off run, so it keeps 1 ps.
FMAX_STEP = "1p"

# The fmax clock is p4 of the DCO's own stages on their own header, opened after the fifth stage
# and driven at p1, so p4 swings to vring as in the core. Codes are at the top band with the fine
# bank at its fastest code. The plates start as spice/dco.sp starts them, because a plate held by
# its megohm resistor takes several ns to settle from any other start.
CLOCK_NODES = ("p1", "p2", "p3", "p4", "p5", "p1_end")
PLATE_START = re.compile(r"v\(xstage1\.m(\d)\)=\{vdd\*\(1\+([0-9.]+)\)\}")
PLATE_BITS = 6

# Five equal stages like the DCO, with the node load set per run to place the frequency.
# The other blocks' inputs on p1, p3 and p5 are part of that load.
RING = spice.junctions("""
.subckt bench_ring vdd vss p1 p2 p3 p4 p5 cnode=20f
Nn1 p2 p1 vss vss nmos_lvt l=20n nfin=16
Np1 p2 p1 vdd vdd pmos_lvt l=20n nfin=16
Nn2 p3 p2 vss vss nmos_lvt l=20n nfin=16
Np2 p3 p2 vdd vdd pmos_lvt l=20n nfin=16
Nn3 p4 p3 vss vss nmos_lvt l=20n nfin=16
Np3 p4 p3 vdd vdd pmos_lvt l=20n nfin=16
Nn4 p5 p4 vss vss nmos_lvt l=20n nfin=16
Np4 p5 p4 vdd vdd pmos_lvt l=20n nfin=16
Nn5 p1 p5 vss vss nmos_lvt l=20n nfin=16
Np5 p1 p5 vdd vdd pmos_lvt l=20n nfin=16
C1 p1 vss {cnode*cap_scale}
C2 p2 vss {cnode*cap_scale}
C3 p3 vss {cnode*cap_scale}
C4 p4 vss {cnode*cap_scale}
C5 p5 vss {cnode*cap_scale}
.ends
""")


def kit_include(ctx):
    return spice.kit_include(ctx, KIT_CELLS)


def pwl(points):
    """PWL text from (time, level) pairs, with an EDGE ramp at each change"""
    parts = ["0", str(points[0][1])]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        parts += [f"{time:.6e}", str(level), f"{time + EDGE:.6e}", str(new)]
        level = new
    return "PWL(" + " ".join(parts) + ")"


def logic_input(name, points):
    """A logic bit through a kit buffer, as ctrl drives it"""
    return (f"V{name}_src {name}_src 0 {pwl(points)}\n"
            f"X{name}_buf 0 logic_vdd {name}_src {name} HB1xp67_ASAP7_75t_R\n")


def ratio_inputs(schedule, vdd):
    """Bits n4..n0 from a list of (time, ratio)"""
    text = ""
    for bit in range(5):
        points = [(time, vdd if (ratio >> bit) & 1 else 0.0) for time, ratio in schedule]
        text += logic_input(f"n{bit}", points)
    return text


def logic_loads(nets):
    """Kit buffer inputs stand in for ctrl on the nets it reads"""
    return "".join(f"X{net}_load 0 logic_vdd {net} {net}_unused HB1xp67_ASAP7_75t_R\n" for net in nets)


def crossings(time, wave, vdd, edge, after=-np.inf, fraction=0.5):
    found = measure.crossings(time, wave, fraction * vdd, edge)
    return found[found > after]


def level_at(time, wave, when, vdd):
    return bool(np.interp(when, time, wave) > vdd / 2)


def load(ctx, stem, stop):
    data = spice.read_raw(ctx.run_dir / f"{stem}.raw")
    time = data["time"].real
    if time[-1] < 0.999 * stop:
        raise spice.SimulationError(f"{stem} stopped at {time[-1] * 1e9:.3f} ns")
    return time, {key: value.real for key, value in data.items()}


def ring_deck(ctx, stem, cnode, ratio, cal16, ce, div_rst, pulse, stop, probes):
    """Ring, divider and retime with ctrl's inputs through kit buffers"""
    vdd = ctx.vdd
    deck = spice.deck_head(ctx, f"* divider bench, {stem}", INCLUDES) + kit_include(ctx) + RING
    deck += f"""
* supplies
Vring ring_vdd 0 {{vdd}}
Vdiv div_vdd 0 {{vdd}}
Vretime retime_vdd 0 {{vdd}}
Vlogic logic_vdd 0 {{vdd}}

* ring and the blocks under test
Xring ring_vdd 0 p1 p2 p3 p4 p5 bench_ring cnode={cnode:.4e}
Xdiv div_vdd 0 p4 ce n4 n3 n2 n1 n0 rst cal16 dout q3 q2 q1 q0 divider
Xretime retime_vdd 0 dout p2 pulse_copy div_rst win rst retime
Cw_dout dout 0 {{cwire*cap_scale}}
Cw_rst rst 0 {{cwire*cap_scale}}
Cw_win win 0 {{cwire*cap_scale}}

* reference pulse copy through a kit buffer
Vpulse_src pulse_src 0 {pwl(pulse)}
Xpulse_buf 0 logic_vdd pulse_src pulse_copy BUFx4_ASAP7_75t_R

* ctrl
"""
    deck += ratio_inputs([(0.0, ratio)], vdd)
    deck += logic_input("cal16", [(0.0, vdd if cal16 else 0.0)])
    deck += logic_input("ce", ce)
    deck += logic_input("div_rst", div_rst)
    deck += logic_loads(("win", "q3", "q2", "q1", "q0"))
    # Start without an operating point: the kit BUFx4 netlist gives NaN there with its input at 0 V.
    deck += f"""
.ic v(p1)=0 v(p2)={{vdd}} v(p3)=0 v(p4)={{vdd}} v(p5)=0
.options reltol=1e-4
.control
tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP} uic
write {stem}.raw {' '.join(probes)}
.endc
.end
"""
    spice.run(ctx, deck, stem)
    return load(ctx, stem, stop)


def edge_line(edges):
    """Start and period of evenly spaced edges, fitted by least squares"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{edges.size} edges cannot give a period")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in order")
    index = np.arange(edges.size)
    period, start = np.polyfit(index, edges, 1)
    residual = float(np.max(np.abs(edges - start - period * index)))
    if residual > 0.01 * period:
        raise ValueError(f"edges stray {residual * 1e12:.2f} ps from a fixed period")
    return float(start), float(period)


def release_offset(time, data, vdd):
    """Time from the nearest p1 fall to the pulse_copy rise that releases the divider"""
    t0 = crossings(time, data["v(pulse_copy)"], vdd, "rise", after=DIV_RST_FALL)
    falls = crossings(time, data["v(p1)"], vdd, "fall")
    if t0.size == 0 or falls.size == 0:
        raise ValueError("no release pulse or no p1 fall to align it with")
    return float(t0[0] - falls[np.argmin(np.abs(falls - t0[0]))])


def hold_run(ctx, stem, cnode):
    """Ring with the divider held in reset: first p1 fall, period and buffer delay"""
    vdd = ctx.vdd

    # Time the buffer on a second pulse with div_rst still high. The first pulse comes
    # 0.5 ps sooner, so close to the start of the run.
    pulse = [(0.0, 0.0), (FIRST_PULSE[0], vdd), (FIRST_PULSE[1], 0.0), (DELAY_PULSE, vdd)]
    time, data = ring_deck(ctx, stem, cnode, 16, False, [(0.0, vdd)], [(0.0, vdd)], pulse,
                           CALIBRATE_STOP, ["v(p1)", "v(pulse_src)", "v(pulse_copy)"])
    source = crossings(time, data["v(pulse_src)"], vdd, "rise", after=DELAY_PULSE - EDGE)[0]
    buffered = crossings(time, data["v(pulse_copy)"], vdd, "rise", after=source)[0]
    falls = crossings(time, data["v(p1)"], vdd, "fall")
    if falls.size < 3:
        raise spice.SimulationError(f"{stem}: {falls.size} p1 falls in {CALIBRATE_STOP * 1e9:g} ns")
    start, period = edge_line(falls)
    return dict(cnode=cnode, start=start, period=period, delay=buffered - source)


def first_fall_after(ring, when):
    count = np.ceil((when - ring["start"]) / ring["period"])
    return ring["start"] + max(count, 0) * ring["period"]


def fit_ring(ctx):
    """Period and first p1 fall against node load, straight lines through two hold runs"""
    runs = []
    for index, cnode in enumerate(FIT_LOADS):
        runs.append(hold_run(ctx, f"fit{index}", cnode))
        spice.log(f"ring at {cnode * 1e15:g} fF a node: {1e-9 / runs[-1]['period']:.3f} GHz, "
                  f"first p1 fall at {runs[-1]['start'] * 1e12:.2f} ps")
    span = FIT_LOADS[1] - FIT_LOADS[0]
    fit = dict(delay=float(np.mean([run["delay"] for run in runs])))
    for key in ("period", "start"):
        slope = (runs[1][key] - runs[0][key]) / span
        fit[key] = (runs[0][key] - slope * FIT_LOADS[0], slope)
    return fit


def predict_ring(frequency, fit):
    """Node load, first p1 fall and release target read off the fitted lines"""
    intercept, slope = fit["period"]
    cnode = (1 / frequency - intercept) / slope
    if cnode < 0:
        raise spice.SimulationError(f"the bench ring cannot reach {frequency * 1e-9:.2f} GHz")
    ring = dict(cnode=cnode, start=fit["start"][0] + fit["start"][1] * cnode, period=1 / frequency,
                delay=fit["delay"])
    ring["target"] = first_fall_after(ring, RELEASE_AFTER)
    return ring


def measure_ring(ctx, stem, frequency, fit):
    """Node load from a hold run, refined once if the line misses by more than TUNE_TOLERANCE"""
    ring = hold_run(ctx, stem, predict_ring(frequency, fit)["cnode"])
    error = ring["period"] * frequency - 1
    if abs(error) > TUNE_TOLERANCE:
        cnode = max(ring["cnode"] - error / frequency / fit["period"][1], 0.0)
        ring = hold_run(ctx, stem, cnode)
    ring["target"] = first_fall_after(ring, RELEASE_AFTER)
    return ring


def released_run(ctx, stem, frequency, fit, run):
    """A run released on a p1 fall, from the fitted lines first and from a hold run if they miss"""
    ring = predict_ring(frequency, fit)
    for attempt in ("fit", "hold run"):
        outcome = run(ring)
        time, data = outcome[:2]
        period = float(np.median(np.diff(crossings(time, data["v(p1)"], ctx.vdd, "fall"))))
        offset = release_offset(time, data, ctx.vdd)
        error = period * frequency - 1
        spice.log(f"{stem}: ring at {1e-9 / period:.3f} GHz for {frequency * 1e-9:.3f}, pulse_copy "
                  f"{offset * 1e12:+.2f} ps from the p1 fall at {ring['target'] * 1e9:.4f} ns "
                  f"({attempt})")
        if abs(error) <= TUNE_TOLERANCE and abs(offset) <= ALIGN_TOLERANCE:
            return outcome
        ring = measure_ring(ctx, f"hold_{stem}", frequency, fit)
    raise spice.SimulationError(f"{stem}: the release misses the p1 fall after a hold run")


def release_stimulus(vdd, ring):
    """pulse_copy rises on the chosen p1 fall, after div_rst went low"""
    start = ring["target"] - ring["delay"] - EDGE / 2
    pulse = [(0.0, 0.0), (FIRST_PULSE[0], vdd), (FIRST_PULSE[1], 0.0), (start, vdd),
             (start + 2.0e-9, 0.0)]
    div_rst = [(0.0, vdd), (DIV_RST_FALL, 0.0)]
    return pulse, div_rst


def window_run(ctx, ratio, ring):
    vdd = ctx.vdd
    stop = ring["target"] + (WINDOWS * ratio + 1.5) * ring["period"]
    pulse, div_rst = release_stimulus(vdd, ring)
    probes = ["v(p1)", "v(p2)", "v(p4)", "v(pulse_copy)", "v(rst)", "v(dout)", "v(win)", "i(vdiv)",
              "i(vretime)"]
    return ring_deck(ctx, f"window{ratio}", ring["cnode"], ratio, False, [(0.0, vdd)], div_rst, pulse,
                     stop, probes)


def check_window(ctx, ratio, time, data):
    """Count p2 and p4 cycles from the released pulse and compare win and dout with the rule"""
    vdd = ctx.vdd
    t0 = crossings(time, data["v(pulse_copy)"], vdd, "rise", after=DIV_RST_FALL)[0]
    release = crossings(time, data["v(rst)"], vdd, "fall", after=t0 - 50e-12)
    p2_falls = crossings(time, data["v(p2)"], vdd, "fall", after=t0)
    p4_rises = crossings(time, data["v(p4)"], vdd, "rise", after=t0)
    period = float(np.median(np.diff(p2_falls)))
    result = dict(problems=[], ratio_ok=False, margin=None, delay=None, period=period)
    if release.size == 0:
        result["problems"].append("rst never falls")
        return result
    release = release[0]

    # match win edges to the p2 falls that clocked them
    win_rises = crossings(time, data["v(win)"], vdd, "rise", after=release)
    win_falls = crossings(time, data["v(win)"], vdd, "fall", after=release)
    if level_at(time, data["v(win)"], release, vdd):
        result["problems"].append("win high at release")
    rise_index = (np.searchsorted(p2_falls, win_rises) - 1).tolist()
    fall_index = (np.searchsorted(p2_falls, win_falls) - 1).tolist()
    want_rise = [m * ratio - 1 for m in range(1, WINDOWS + 1)]
    want_fall = [m * ratio for m in range(1, WINDOWS + 1)]
    if rise_index != want_rise:
        result["problems"].append(f"win rises after p2 falls {rise_index}, wanted {want_rise}")
    if fall_index[:WINDOWS] != want_fall or len(fall_index) > WINDOWS:
        result["problems"].append(f"win falls after p2 falls {fall_index}, wanted {want_fall}")
    win_edges = np.concatenate([win_rises, win_falls])
    index = np.searchsorted(p2_falls, win_edges) - 1
    if np.any(index < 0):
        result["problems"].append("win moves before the first p2 fall")
    else:
        result["delay"] = float(np.max(win_edges - p2_falls[index])) if index.size else None
        if index.size and result["delay"] > period / 2:
            result["problems"].append("win moves more than half a period after its p2 fall")

    # count p4 rises up to each dout pulse
    dout_rises = crossings(time, data["v(dout)"], vdd, "rise", after=release)
    dout_index = (np.searchsorted(p4_rises, dout_rises) - 1).tolist()
    if dout_index != want_rise:
        result["problems"].append(f"dout rises after p4 rises {dout_index}, wanted {want_rise}")
    result["ratio_ok"] = dout_index[:1] == [ratio - 1]

    # measure each dout edge against the p2 fall that samples it
    dout_edges = np.sort(np.concatenate([dout_rises, crossings(time, data["v(dout)"], vdd, "fall",
                                                               after=release)]))
    following = np.searchsorted(p2_falls, dout_edges)
    usable = following < p2_falls.size
    if usable.any():
        result["margin"] = float(np.min(p2_falls[following[usable]] - dout_edges[usable]))
    return result


def cal16_run(ctx, ring):
    """Two enable windows in cal16 with a freeze after each"""
    vdd = ctx.vdd
    period = ring["period"]
    pulse, div_rst = release_stimulus(vdd, ring)
    first_open = ring["target"] + 0.53e-9
    first_close = first_open + 37.3 * period
    second_open = first_close + 2.0e-9
    second_close = second_open + 22.6 * period
    stop = second_close + 5.0e-9
    ce = [(0.0, 0.0), (first_open, vdd), (first_close, 0.0), (second_open, vdd), (second_close, 0.0)]
    probes = ["v(p1)", "v(pulse_copy)", "v(xdiv.ck)", "v(rst)", "v(dout)", "v(q3)", "v(q2)", "v(q1)",
              "v(q0)"]
    time, data = ring_deck(ctx, "cal16", ring["cnode"], 19, True, ce, div_rst, pulse, stop, probes)
    return time, data, [(first_close, second_open), (second_close, stop)]


def read_count(time, data, when, vdd):
    return sum(level_at(time, data[f"v(q{bit})"], when, vdd) << bit for bit in range(4))


def check_cal16(ctx, time, data, freezes):
    vdd = ctx.vdd
    problems = []
    release = crossings(time, data["v(rst)"], vdd, "fall", after=DIV_RST_FALL)[0]
    clock = data["v(xdiv.ck)"]
    clock_falls = crossings(time, clock, vdd, "fall", after=release)
    dout_rises = crossings(time, data["v(dout)"], vdd, "rise", after=release)

    # check the ratio in gated edges
    steps = np.diff(np.searchsorted(clock_falls, dout_rises))
    if np.any(steps != 16):
        problems.append(f"dout every {steps.tolist()} gated edges")

    # look for runt pulses on the gated clock
    upper = crossings(time, clock, vdd, "fall", after=release, fraction=0.8)
    lower = crossings(time, clock, vdd, "fall", after=release, fraction=0.2)
    if upper.size != lower.size:
        problems.append("runt pulse on the gated clock")

    for start, stop in freezes:
        # check that q holds still while ce is low
        settle = start + 0.5e-9
        inside = (time > settle) & (time < stop)
        for bit in range(4):
            wave = data[f"v(q{bit})"][inside]
            if np.any(wave > vdd / 2) and np.any(wave < vdd / 2):
                problems.append(f"q{bit} moves while ce is low")
            elif np.any(np.abs(wave - np.round(wave / vdd) * vdd) > 0.2 * vdd):
                problems.append(f"q{bit} drifts by more than 20 % of vdd while ce is low")

        # compare gated edges with the pulses and q at the end of the freeze
        gated = int(np.sum(clock_falls < settle))
        pulses = int(np.sum(dout_rises < settle))
        count = read_count(time, data, stop - 1e-12, vdd)
        spice.log(f"freeze from {start * 1e9:.3f} ns: {gated} gated edges, {pulses} dout pulses, "
                  f"q {count}")
        if gated != 16 * pulses + (count + 1) % 16:
            problems.append(f"{gated} gated edges do not match {pulses} pulses and q {count}")
    return problems


def plate_shares(text):
    """Start of each plate above vdd, as a share of vdd, for a stage whose output starts high"""
    found = {}
    for bit, share in PLATE_START.findall(text):
        if int(bit) in found:
            raise spice.SimulationError(f"plate m{bit} of stage 1 starts twice in spice/dco.sp")
        found[int(bit)] = float(share)
    if sorted(found) != list(range(PLATE_BITS)):
        raise spice.SimulationError(f"spice/dco.sp starts plates {sorted(found)} of stage 1, "
                                    f"not 0 to {PLATE_BITS - 1}")
    return [found[bit] for bit in range(PLATE_BITS)]


def clock_line(shares):
    """The DCO's stages from p1 on, on one header, with p1 driven and the ring's loads on p2 to p5"""
    codes = " ".join(["0"] * PLATE_BITS)
    fine = " ".join(["0"] * 7)
    text = "\n* clock line: the ring opened after stage 5, at the top band and fine code 0\n"
    text += "Xheader ring_vdd 0 ring_vdd vring dco_header\n"
    for index in range(5):
        text += (f"Xstage{index + 1} ring_vdd 0 vring {codes} {CLOCK_NODES[index]} "
                 f"{CLOCK_NODES[index + 1]} dco_stage\n")
    text += f"Xfine ring_vdd 0 {fine} p2 p3 p4 p5 dco_fine\n"
    text += "".join(f"Xmulti_{node} ring_vdd 0 0 {node} multi_nmos\n" for node in CLOCK_NODES[1:5])
    text += spice.junctions("Nend_n 0 p1_end 0 0 nmos_lvt l=20n nfin=16\n"
                            "Nend_p ring_vdd p1_end ring_vdd ring_vdd pmos_lvt l=20n nfin=16\n")
    text += "".join(f"Cw_{node} {node} 0 {{cwire*cap_scale}}\n" for node in ("vring",) + CLOCK_NODES)

    # start every stage output and its plates as the ring starts
    levels = [0] + [1 - index % 2 for index in range(5)]
    text += ".ic v(vring)={vdd} " + " ".join(
        f"v({node})={{vdd*{level}}}" for node, level in zip(CLOCK_NODES, levels)) + "\n"
    for index, level in enumerate(levels[1:], 1):
        sign = "+" if level else "-"
        text += ".ic " + " ".join(f"v(xstage{index}.m{bit})={{vdd*(1{sign}{share:.4f})}}"
                                  for bit, share in enumerate(shares)) + "\n"
    return text


def clock_top(time, wave, start, stop, period):
    """Median over the whole clock periods from start to stop of each period's highest level"""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise ValueError(f"{count} clock periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    tops = []
    for index in range(count):
        inside = (time >= start + index * period) & (time < start + (index + 1) * period)
        if not inside.any():
            raise ValueError(f"no sample in clock period {index}")
        tops.append(np.max(wave[inside]))
    if not np.all(np.isfinite(tops)):
        raise ValueError("the clock wave is not finite")
    return float(np.median(tops))


def fmax_run(ctx, ratios):
    """Divider on p4 of a driven clock line, reset and restarted at each ratio"""
    vdd = ctx.vdd
    clock_period = 1e-9 / FMAX_GHZ[ctx.corner]
    schedule = [(0.0, ratios[0])]
    reset = [(0.0, vdd)]
    segments = []
    cycle = 4
    for ratio in ratios:
        # release between clock edges so that the next rising edge is the first one counted
        release = CLOCK_DELAY + (cycle + 0.5) * clock_period
        schedule.append((release - 3 * clock_period, ratio))
        reset += [(release - 2 * clock_period, vdd), (release, 0.0)]
        cycle += 2 * ratio + 3
        segments.append((CLOCK_DELAY + cycle * clock_period, ratio))
    stop = segments[-1][0]
    high = clock_period / 2 - EDGE
    shares = plate_shares((spice.ROOT / "spice" / "dco.sp").read_text())
    deck = spice.deck_head(ctx, "* divider bench, fmax", INCLUDES) + kit_include(ctx)
    deck += f"""
Vring ring_vdd 0 {{vdd}}
Vdiv div_vdd 0 {{vdd}}
Vlogic logic_vdd 0 {{vdd}}
Vretime retime_vdd 0 {{vdd}}

* p1 from a kit buffer; p4 clocks the divider and p2 the window flop, as in the core
Vclock_src clock_src 0 PULSE(0 {{vdd}} {CLOCK_DELAY:.3e} {EDGE:.3e} {EDGE:.3e} {high:.4e} {clock_period:.4e})
Xclock_buf 0 logic_vdd clock_src p1 BUFx4_ASAP7_75t_R
Xdiv div_vdd 0 p4 ce n4 n3 n2 n1 n0 rst cal16 dout q3 q2 q1 q0 divider
Xsample_clock retime_vdd 0 p2 clockb div_inv
Xsample retime_vdd 0 dout clockb sampled retime_ff
Cw_dout dout 0 {{cwire*cap_scale}}
Cw_clockb clockb 0 {{cwire*cap_scale}}
"""
    deck += clock_line(shares)
    deck += "\n* ctrl\n"
    deck += ratio_inputs(schedule, vdd)
    deck += logic_input("cal16", [(0.0, 0.0)])
    deck += logic_input("ce", [(0.0, vdd)])
    deck += logic_input("rst", reset)
    deck += logic_loads(("q3", "q2", "q1", "q0"))
    deck += f"""
.options reltol=1e-4
.control
tran 1p {stop * 1e12:.0f}p 0 {FMAX_STEP} uic
write fmax.raw v(p4) v(vring) v(dout) v(rst)
.endc
.end
"""
    spice.run(ctx, deck, "fmax")
    time, data = load(ctx, "fmax", stop)
    clock_rises = crossings(time, data["v(p4)"], vdd, "rise")
    dout_rises = crossings(time, data["v(dout)"], vdd, "rise")
    releases = crossings(time, data["v(rst)"], vdd, "fall")
    if releases.size != len(segments):
        raise spice.SimulationError(f"fmax: rst falls {releases.size} times for {len(segments)} ratios")

    # read p4's swing over the last ratio's run
    begin = releases[-1]
    whole = int((stop - begin) / clock_period)
    last = begin + whole * clock_period
    top = clock_top(time, data["v(p4)"], begin, last, clock_period)
    inside = (time >= begin) & (time < last)
    vring = float(np.mean(data["v(vring)"][inside]))
    rises = clock_rises[(clock_rises >= begin) & (clock_rises < last)]
    frequency = 1 / float(np.median(np.diff(rises)))
    spice.log(f"fmax: p4 at {frequency * 1e-9:.3f} GHz swings to {top * 1e3:.1f} mV, "
              f"vring {vring * 1e3:.1f} mV, vdd {vdd * 1e3:.0f} mV")

    # expect the first pulse N - 1 edges after the release, then every N
    wrong = []
    for (end, ratio), release in zip(segments, releases):
        first = np.searchsorted(clock_rises, release)
        inside = dout_rises[(dout_rises > release) & (dout_rises < end)]
        counts = (np.searchsorted(clock_rises, inside) - first).tolist()
        if counts[:2] != [ratio, 2 * ratio]:
            wrong.append((ratio, counts))
    return wrong, dict(frequency=frequency, top=top, vring=vring)


def absolute_run_dir(argv):
    """ngspice runs inside the run folder, so a relative --run-dir would break the includes"""
    argv = list(argv)
    for index, item in enumerate(argv):
        if item == "--run-dir" and index + 1 < len(argv):
            argv[index + 1] = str(Path(argv[index + 1]).resolve())
        elif item.startswith("--run-dir="):
            argv[index] = "--run-dir=" + str(Path(item.split("=", 1)[1]).resolve())
    return argv


def main():
    ctx = spice.context(absolute_run_dir(sys.argv[1:]), CELLS, KIT_CELLS, name="divider")
    spice.log(f"corner {ctx.label}, run folder {ctx.run_dir}")
    fit = fit_ring(ctx)

    # check the window rule and ratio at every N of the loop, each at N times the reference
    ndiv_errors = window_errors = 0
    margins, delays = [], []
    power = None
    for ratio in WINDOW_RATIOS:
        time, data = released_run(ctx, f"window{ratio}", ratio * FREF, fit,
                                  lambda ring: window_run(ctx, ratio, ring))
        result = check_window(ctx, ratio, time, data)
        if result["margin"] is not None and result["delay"] is not None:
            margins.append(result["margin"])
            delays.append(result["delay"])
            spice.log(f"N {ratio}: dout settles {result['margin'] * 1e12:.1f} ps before its p2 fall, "
                      f"win follows the p2 fall by {result['delay'] * 1e12:.1f} ps")
        ndiv_errors += not result["ratio_ok"]
        window_errors += bool(result["problems"])
        for problem in result["problems"]:
            spice.log(f"N {ratio}: {problem}")

        # average the supplies over the last N ring periods, one whole divide cycle
        if ratio == 16:
            begin = time[-1] - ratio * result["period"]
            power = sum(measure.mean_power(time, data[name], ctx.vdd, begin, time[-1])
                        for name in ("i(vdiv)", "i(vretime)"))

    # check the cal16 count and hold at the fastest ring
    spice.log("cal16 run: two enable windows at the corner's fastest ring, a freeze after each")
    time, data, freezes = released_run(ctx, "cal16", FMAX_GHZ[ctx.corner] * 1e9, fit,
                                       lambda ring: cal16_run(ctx, ring))
    problems = check_cal16(ctx, time, data, freezes)
    for problem in problems:
        spice.log(f"cal16: {problem}")

    # run each group of ratios at the fastest clock
    spice.log(f"fmax run at {FMAX_GHZ[ctx.corner]:g} GHz, N {', '.join(map(str, FMAX_RATIOS))}")
    wrong, clock = fmax_run(ctx, FMAX_RATIOS)
    for ratio, counts in wrong:
        spice.log(f"fmax: N {ratio} pulses after {counts} edges")

    spice.figure("ndiv_errors", ndiv_errors)
    spice.figure("window_errors", window_errors)
    spice.figure("cal16_ok", 0 if problems else 1)
    spice.figure("fmax_ok", 0 if wrong else 1)
    spice.figure("fmax_clock_ghz", 1e-9 * clock["frequency"])
    spice.figure("fmax_clock_top_mv", 1e3 * clock["top"])
    spice.figure("window_margin_ps", 1e12 * min(margins))
    spice.figure("win_delay_ps", 1e12 * max(delays))
    spice.figure("power_mw", 1e3 * power)
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, IndexError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
