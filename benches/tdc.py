"""TDC bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ["tdc_taps", "tdc_stop", "tdc_flop", "dco_header", "dco_stage", "dco_fine",
         "pulse_gen", "inj_nmos", "retime_ff"]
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
COARSE_PS = np.arange(-16.0, 26.01, 1.0)
FINE_SPAN_PS = 1.0
FINE_STEP_PS = 0.1
EDGE = 15e-12
MAX_STEP = "0.5p"

# stand-ins for the injector drain and the window, outbuf and divider clock inputs
RING_LOADS = """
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
"""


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
    return "\n".join([
        f"Nn{middle} {middle} {source} vss vss nmos_lvt l=20n nfin={first}",
        f"Np{middle} {middle} {source} vdd_src vdd_src pmos_lvt l=20n nfin={first}",
        f"Nn{out} {out} {middle} vss vss nmos_lvt l=20n nfin={fins}",
        f"Np{out} {out} {middle} vdd_src vdd_src pmos_lvt l=20n nfin={fins}",
        f"Cw{middle} {middle} vss {{cwire*cap_scale}}",
    ])


def code_sources(vdd, coarse, fine):
    """Static codes and enables through kit buffers, as the logic drives them"""
    # Only static nets use kit buffers, because two switching kit buffers stalled the time step.
    levels = {"en": 1, "inj_en": 1}
    levels.update({f"c{bit}": (coarse >> bit) & 1 for bit in range(6)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(7)})
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_set 0 {vdd * level:.4f}")
        lines.append(f"Xbuffer_{name} vss vdd_src {name}_set {name} HB1xp67_ASAP7_75t_R")
        lines.append(f"Cw{name} {name} vss {{cwire*cap_scale}}")
    return "\n".join(lines)


def deck(ctx, dut, codes, ref_edges, win_edges, stop_time, raw, vectors):
    """DCO, pulse_gen, injector gate and TDC for one run"""
    vdd = ctx.vdd
    taps = " ".join(f"t{i}" for i in range(7, -1, -1))
    coarse = " ".join(f"c{bit}" for bit in range(5, -1, -1))
    fine = " ".join(f"f{bit}" for bit in range(6, -1, -1))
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
        "Xpulse vdd_pulse vss ref inj_en pulse pulse_copy pulse_gen",
        "Xinject vdd_load vss pulse vdd_load inj_nmos",
        "Xrelease vdd_load vss vss pulse_copy release_q retime_ff",

        # window as the window flop drives it
        f"Vwin win_src 0 {pwl(pulse_points(win_edges, vdd))}",
        buffer("win_src", "win", 4),

        f"Xtdc vdd_tdc vss pulse_copy p5 win {coarse} {taps} tdc",
        "".join(f"Cw_{net} {net} vss {{cwire*cap_scale}}\n"
                for net in ("ref", "pulse", "pulse_copy", "win")),
        ".options reltol=1e-4",
        ".control",
        f"tran 0.1p {stop_time:.6e} 0 {MAX_STEP} uic",
        f"write {raw} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def free_run(ctx, dut, codes, stem, length=2.0e-9):
    """Period and p1 falls of the free-running ring"""
    data = run(ctx, deck(ctx, dut, codes, [], [], length, f"{stem}.raw", ["v(p1)"]), stem)
    falls = measure.crossings(data["time"], data["v(p1)"], ctx.vdd / 2, "fall")
    falls = falls[falls > length / 3]
    if falls.size < 3:
        raise spice.SimulationError(f"the ring did not start in {stem}")
    return float(np.median(measure.periods(falls))), falls


def run(ctx, text, stem):
    spice.run(ctx, text, stem)
    return spice.read_raw(ctx.run_dir / f"{stem}.raw")


def tune(ctx, dut):
    """Coarse code nearest 4.0 GHz, the period being close to linear in the code"""
    coarse, fine = START_CODES
    first, _ = free_run(ctx, dut, (coarse, fine), "tune_first")
    other = coarse + (TUNE_STEP if first < TARGET_PERIOD else -TUNE_STEP)
    second, _ = free_run(ctx, dut, (other, fine), "tune_second")
    slope = (second - first) / (other - coarse)
    best = int(np.clip(round(coarse + (TARGET_PERIOD - first) / slope), 0, 63))
    spice.log(f"coarse code {best} for 4.0 GHz (period {first * 1e12:.1f} ps at {coarse}, "
              f"{second * 1e12:.1f} ps at {other})")
    return best, fine


def window_edges(planned, period):
    """Window high from 0.4 T before to 0.6 T after the set-point instant of each cycle"""
    edges = []
    for t_nat in planned:
        nominal = t_nat - SETPOINT_PS * 1e-12
        edges += [(nominal - 0.4 * period, True), (nominal + 0.6 * period, False)]
    return edges


def calibrate(ctx, dut, codes):
    """Free-running period and phase, and the delay from reference to pulse"""
    probe = 1.0e-9
    ref_edges = [(probe, True), (probe + 0.5e-9, False)]
    data = run(ctx, deck(ctx, dut, codes, ref_edges, [], 3.0e-9, "idle.raw",
                         ["v(p1)", "v(pulse)"]), "idle")
    falls = measure.crossings(data["time"], data["v(p1)"], ctx.vdd / 2, "fall")
    falls = falls[falls > 1.8e-9]
    if falls.size < 3:
        raise spice.SimulationError("the ring did not start")
    pulse = measure.crossings(data["time"], data["v(pulse)"], ctx.vdd / 2, "rise")
    if pulse.size != 1:
        raise spice.SimulationError(f"{pulse.size} pulses from one reference edge")
    return float(np.median(measure.periods(falls))), falls[-1], float(pulse[0] - probe)


def sweep(ctx, dut, codes, errors_ps, period, anchor, latency, stem):
    """One reference cycle of a few ring periods for each planned error"""
    vdd = ctx.vdd
    planned = anchor + PERIODS_PER_CYCLE * period * (np.arange(len(errors_ps)) + 2)
    windows = window_edges(planned, period)
    stop_time = planned[-1] + 1.6 * period

    # find the natural edges with the window running and the reference idle
    data = run(ctx, deck(ctx, dut, codes, [], windows, stop_time, f"{stem}_ring.raw",
                         ["v(p1)"]), f"{stem}_ring")
    falls = measure.crossings(data["time"], data["v(p1)"], vdd / 2, "fall")
    natural = np.array([falls[np.argmin(np.abs(falls - t))] for t in planned])

    # place each reference edge against its own natural edge
    ref_edges = []
    for t_nat, error in zip(natural, errors_ps):
        rise = t_nat - error * 1e-12 - latency
        ref_edges += [(rise, True), (rise + 0.5 * PERIODS_PER_CYCLE * period, False)]
    vectors = ["v(p1)", "v(p5)", "v(pulse)"] + [f"v(t{i})" for i in range(8)] + ["i(vtdc)"]
    data = run(ctx, deck(ctx, dut, codes, ref_edges, windows, stop_time, f"{stem}.raw",
                         vectors), stem)
    time = data["time"]

    # measure e against the pulse as the loop does
    p5_rise = measure.crossings(time, data["v(p5)"], vdd / 2, "rise")
    p1_fall = measure.crossings(time, data["v(p1)"], vdd / 2, "fall")
    t0 = measure.crossings(time, data["v(pulse)"], vdd / 2, "rise")
    t0 = t0[t0 > natural[0] - period]
    if t0.size != len(errors_ps):
        raise spice.SimulationError(f"{t0.size} pulses in {stem}, {len(errors_ps)} planned")
    errors = measure.injection_errors(p5_rise, t0, p1_fall, period) * 1e12

    # read the word a period and a half after each stop
    bits = np.array([np.interp(t0 + 1.5 * period, time, data[f"v(t{i})"]) > vdd / 2
                     for i in range(8)]).T
    codes_read = bits.sum(axis=1)
    bubbles = int(sum(np.any(row[1:] & ~row[:-1]) for row in bits))

    # sum the charge drawn by the TDC
    window = (time > t0[0] - period) & (time < t0[-1] + 2 * period)
    charge = -np.trapezoid(data["i(vtdc)"][window], time[window])
    energy = charge * vdd / len(errors_ps)
    return errors, codes_read, bubbles, energy


def boundaries(errors, codes):
    """Error at each code boundary m-1|m, the middle of the gap between both sides"""
    result = {}
    for m in range(1, 9):
        below = errors[codes < m]
        above = errors[codes >= m]
        if below.size and above.size:
            result[m] = 0.5 * (below.max() + above.min())
    return result


def monotonic(errors, codes):
    order = np.argsort(errors)
    return bool(np.all(np.diff(codes[order]) >= 0))


def characterize(ctx, dut, codes=None):
    """Coarse sweep, then a fine sweep about the set-point boundary"""
    spice.log(f"corner {ctx.label}, run folder {ctx.run_dir}")
    codes = codes or tune(ctx, dut)
    period, anchor, latency = calibrate(ctx, dut, codes)
    spice.log(f"ring period {period * 1e12:.2f} ps, reference to pulse {latency * 1e12:.1f} ps")

    spice.log(f"coarse sweep of {COARSE_PS.size} cycles")
    errors, found, bubbles, energy = sweep(ctx, dut, codes, COARSE_PS, period, anchor, latency,
                                           "coarse")
    edges = boundaries(errors, found)
    if SETPOINT_CODE not in edges:
        raise spice.SimulationError(f"no set-point boundary in the coarse sweep (codes {found})")
    spice.log("coarse boundaries " + ", ".join(f"{m}: {v:.2f} ps" for m, v in edges.items()))

    centre = edges[SETPOINT_CODE]
    fine = np.arange(centre - FINE_SPAN_PS, centre + FINE_SPAN_PS + 1e-9, FINE_STEP_PS)
    spice.log(f"fine sweep of {fine.size} cycles about {centre:.2f} ps")
    fine_errors, fine_found, fine_bubbles, _ = sweep(ctx, dut, codes, fine, period, anchor,
                                                     latency, "fine")
    fine_edges = boundaries(fine_errors, fine_found)
    if SETPOINT_CODE not in fine_edges:
        raise spice.SimulationError(f"no set-point boundary in the fine sweep (codes {fine_found})")
    setpoint = fine_edges[SETPOINT_CODE]

    steps = sorted(edges)
    if len(steps) < 3:
        raise spice.SimulationError(f"only {len(steps)} code boundaries in the sweep")
    lsb = np.polyfit(steps, [edges[m] for m in steps], 1)[0]
    everything = (np.concatenate([errors, fine_errors]), np.concatenate([found, fine_found]))
    return dict(codes=codes, period=period, lsb=lsb, setpoint=setpoint, edges=edges,
                monotonic=monotonic(*everything), bubbles=bubbles + fine_bubbles,
                energy=energy)


def main():
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="tdc")
    result = characterize(ctx, ["dco.sp", "tdc.sp"])
    if result["bubbles"]:
        spice.log(f"{result['bubbles']} words with bubbles")
    stage = result["period"] / 10
    spice.figure("lsb_ps", result["lsb"])
    spice.figure("setpoint_ps", result["setpoint"])
    spice.figure("setpoint_error_ps", result["setpoint"] - SETPOINT_PS)
    spice.figure("lsb_over_stage", result["lsb"] * 1e-12 / stage)
    spice.figure("monotonic", 1.0 if result["monotonic"] else 0.0)
    spice.figure("power_mw", result["energy"] * 250e6 * 1e3)


if __name__ == "__main__":
    main()
