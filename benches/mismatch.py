"""Mismatch bench"""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import tdc  # noqa: E402
from benches.tdc import pwl  # noqa: E402
from ringinject import measure, spice  # noqa: E402

CELLS = ["tdc_taps", "tdc_trim", "tdc_dither", "tdc_stop", "tdc_flop", "dco_header", "dco_stage",
         "dco_fine", "pulse_gen", "inj_nmos", "retime_ff"]
KIT_CELLS = ["HB1xp67_ASAP7_75t_R"]

# Every FinFET of the TDC, the injector and the ring stage from p5 to p1 gets its own delvtrand,
# drawn from a normal distribution of SIGMA_V. The sigma is not scaled with the fin count, which
# is pessimistic for the wide devices (inj_nmos has 24 fins).
SIGMA_V = 0.015
SEEDS = tuple(range(1, 21))
JOBS = 2

SETPOINT_PS = -3.5
SETPOINT_CODE = 2
TRIM_BITS = 6
TRIM_MID = 32
TRIM_TOP = 63
DITHER = 4
REFERENCE = 250e6
RATIO = 16

# Codes of the ring at 4.0 GHz at tt (the injection bench tunes c 19, f 71 with junctions on every
# device). The bench runs at tt only.
CORNER = "tt"
COARSE = 19
FINE = 71

EDGE = 15e-12
MAX_STEP = "2p"
SETTLE_STEP = "4p"

# set-point deck: one TDC decision a cycle, with p5 driven through ring stages from a source
CYCLE = 250e-12
SOURCE_EDGE = 40e-12
REF_HIGH = CYCLE / 2
SETTLE_CYCLES = 12
# a pulse this far behind the natural edge leaves every flop at 0, so the next cycle is approached
# from below
FAR_PS = -40.0
READ_AFTER = 150e-12
TRIM_EDGE = 0.15e-9
LEAD_BELOW_PS = 8.0

# boundary search: a first ladder about the expected boundary, then ladders that split the bracket
FIRST_OFFSETS_PS = (-3.0, -1.0, 1.0, 3.0)
SPLIT_POINTS = 3
OUTWARD_POINTS = 4
OUTWARD_STEP_PS = 2.0
RESOLUTION_PS = 0.55
MAX_ROUNDS = 4

# advance deck: the real ring, restarted from a settled state, with two pulses about e*
ADVANCE_AIMS_PS = (-1.2, 1.2)
START_SKIP = 100e-12
LEAD_PERIODS = 2.25
PULSE_SPACING = 4
TAIL_PERIODS = 3.4
SETTLE_PERIODS = 1.5
RING_SETTLE = 4e-9
# nominal advance about the set-point at tt (injection bench), only to aim the second pulse
NOMINAL_ADVANCE_PS = 4.5
NOMINAL_SLOPE = 0.465
AIM_TRIES = 3
WINDOW_PS = 2.9
MIN_SPAN_PS = 1.5
# the trim leaves e within half a step of e*, so the pulses must reach that far
HELD_MARGIN_PS = 0.3

# stand-ins for the window, outbuf and divider inputs on the ring nodes
RING_LOADS = """
Nwin_n win_clk {p2} vss vss nmos_lvt l=20n nfin=2
Nwin_p win_clk {p2} vdd_load vdd_load pmos_lvt l=20n nfin=2
Nout_n out_in {p3} vss vss nmos_lvt l=20n nfin=4
Nout_p out_in {p3} vdd_load vdd_load pmos_lvt l=20n nfin=4
Ndiv_n div_clk {p4} vss vss nmos_lvt l=20n nfin=4
Ndiv_p div_clk {p4} vdd_load vdd_load pmos_lvt l=20n nfin=4
Cwin win_clk vss {{1f*cap_scale}}
Cout out_in vss {{1f*cap_scale}}
Cdiv div_clk vss {{1f*cap_scale}}
"""

# TDC stop input on p5 and the first tap on pulse_copy, in the advance deck
ADVANCE_LOADS = spice.junctions("""
Nrep_n rep_out p5 vss vss nmos_lvt l=20n nfin=4
Nrep_p rep_out p5 vdd_load vdd_load pmos_lvt l=20n nfin=4
Crep rep_out vss {1f*cap_scale}
Xrelease vdd_load vss vss pulse_copy release_q retime_ff
Ntap_n tap_out pulse_copy vss vss nmos_lvt l=20n nfin=4
Ntap_p tap_out pulse_copy vdd_load vdd_load pmos_lvt l=20n nfin=4
Ctap tap_out vss {1f*cap_scale}
""")


# netlist hierarchy

def subcircuits(text):
    """Words of every element line of each .subckt, by lower-case cell name"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells = {}
    current = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {line}")
            current = words[1].lower()
            cells[current] = []
        elif key == ".ends":
            current = None
        elif current is not None and not key.startswith("."):
            cells[current].append(words)
    return cells


def finfets(cells, cell, prefix=""):
    """Paths below an instance of cell of every FinFET (element names starting with N)"""
    cell = cell.lower()
    if cell not in cells:
        raise ValueError(f"no .subckt {cell} in the netlists")
    names = []
    for words in cells[cell]:
        element = words[0].lower()
        if element.startswith("n"):
            names.append(prefix + element)
        elif element.startswith("x"):
            child = [word for word in words[1:] if "=" not in word][-1]
            names += finfets(cells, child, f"{prefix}{element}.")
    return names


def device_groups(cells):
    """FinFETs that get mismatch, as group name and path below the group's instance"""
    groups = {"tdc": "tdc", "pulse_gen": "pulse_gen", "inj_nmos": "inj_nmos",
              "ring_stage": "dco_stage"}
    devices = []
    for group, cell in groups.items():
        found = finfets(cells, cell)
        if not found:
            raise ValueError(f"cell {cell} holds no FinFET")
        devices += [f"{group}/{path}" for path in found]
    return devices


def draw_offsets(devices, seed, sigma=SIGMA_V):
    """Threshold offset of each device for one seed, independent of the order of the list"""
    devices = list(devices)
    if not devices or len(set(devices)) != len(devices):
        raise ValueError("the device list is empty or repeats a device")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"sigma {sigma} is not positive")
    if int(seed) != seed or seed < 0:
        raise ValueError(f"seed {seed} is not a whole number")
    order = sorted(devices)
    values = np.random.default_rng(int(seed)).normal(0.0, sigma, len(order))
    return dict(zip(order, values))


def alter_lines(offsets, instances):
    """ngspice alter commands setting delvtrand of each device, by deck instance of each group"""
    lines = []
    for name, value in sorted(offsets.items()):
        group, path = name.split("/", 1)
        if group not in instances:
            continue
        lines.append(f"alter @n.{instances[group]}.{path}[delvtrand]={value:.6e}")
    return lines


# statistics over seeds

def three_sigma(values):
    """Three sample standard deviations of the values"""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError(f"three sigma needs at least 3 finite values, got {values}")
    return float(3 * np.std(values, ddof=1))


def trim_code(boundary_ps, step_ps, target_ps=SETPOINT_PS):
    """Trim code that puts the boundary nearest the target, and whether it lies in range

    A higher code delays the start, so the boundary moves up by one step a code.
    """
    if not (np.isfinite(boundary_ps) and np.isfinite(step_ps) and step_ps > 0):
        raise ValueError(f"boundary {boundary_ps} ps or step {step_ps} ps is not usable")
    code = TRIM_MID + int(np.round((target_ps - boundary_ps) / step_ps))
    return int(np.clip(code, 0, TRIM_TOP)), 0 <= code <= TRIM_TOP


def trimmed_error(boundary_ps, step_ps, code, target_ps=SETPOINT_PS):
    """Distance of the trimmed boundary from the target"""
    return boundary_ps + (code - TRIM_MID) * step_ps - target_ps


def spur_from_advance(advance, fref=REFERENCE, ratio=RATIO, cycles=8):
    """Reference spur of the sawtooth that an advance of this size each reference cycle leaves"""
    advance = float(advance)
    if not (np.isfinite(advance) and advance > 0):
        raise ValueError(f"advance {advance} s is not positive")

    # ring runs slow by the advance over a reference cycle and is pulled back at each pulse
    period = (1 / fref + advance) / ratio
    index = np.arange(cycles * ratio + 1)
    edges = index * period - advance * (index // ratio)
    return measure.spur_dbc(edges, fref, f0=ratio * fref)


# boundary search

def rising_bracket(errors, codes, boundary=SETPOINT_CODE):
    """Highest e below the boundary and lowest e at or above it, from ladders run upwards

    errors and codes hold one list a ladder. Within a ladder only the points up to the first one
    at or above the boundary count, because later ones were approached from above.
    """
    low, high = -np.inf, np.inf
    if not errors or len(errors) != len(codes):
        raise ValueError(f"{len(errors)} ladders of errors against {len(codes)} of codes")
    for ladder_errors, ladder_codes in zip(errors, codes):
        ladder_errors = np.asarray(ladder_errors, dtype=float)
        ladder_codes = np.asarray(ladder_codes)
        if ladder_errors.shape != ladder_codes.shape or ladder_errors.ndim != 1:
            raise ValueError("a ladder holds unequal numbers of errors and codes")
        if not np.all(np.isfinite(ladder_errors)) or np.any(np.diff(ladder_errors) <= 0):
            raise ValueError(f"a ladder does not rise: {np.round(ladder_errors, 2)}")
        if np.any((ladder_codes < 0) | (ladder_codes > 8)):
            raise ValueError("a code lies outside 0 to 8")
        above = np.flatnonzero(ladder_codes >= boundary)
        stop = above[0] if above.size else ladder_codes.size
        if stop:
            low = max(low, float(ladder_errors[stop - 1]))
        if above.size:
            high = min(high, float(ladder_errors[stop]))
    if low >= high:
        raise ValueError(f"the ladders disagree: code below {boundary} at {low:.2f} ps, "
                         f"at or above it at {high:.2f} ps")
    return low, high


def next_ladder(low, high, centre):
    """Errors of the next ladder, rising, for the bracket found so far"""
    if np.isinf(low) and np.isinf(high):
        return [centre + offset for offset in FIRST_OFFSETS_PS]
    if np.isinf(low):
        return [high - OUTWARD_STEP_PS * k for k in range(OUTWARD_POINTS, 0, -1)]
    if np.isinf(high):
        return [low + OUTWARD_STEP_PS * k for k in range(1, OUTWARD_POINTS + 1)]
    step = (high - low) / (SPLIT_POINTS + 1)
    return [low + step * k for k in range(1, SPLIT_POINTS + 1)]


# advance

def phase_steps(falls, pulses, period, settle=SETTLE_PERIODS):
    """Advance of the ring at each pulse and its period, from lines of one slope through the
    free falls

    Falls from a quarter period before a pulse to settle periods after it are left out. Each
    stretch between pulses gets its own offset, and the advance at a pulse is the offset before
    it minus the offset after it, so an earlier edge gives a positive advance.
    """
    falls = measure._increasing("falls", falls, 3)
    pulses = measure._increasing("pulses", pulses, 1)
    period = measure._positive("period", period)

    # keep the free falls, each with its stretch and cycle number
    stretch = np.searchsorted(pulses, falls)
    following = np.append(pulses, np.inf)[stretch]
    previous = np.append(-np.inf, pulses)[stretch]
    free = (following - falls > period / 4) & (falls - previous >= settle * period)
    falls, stretch = falls[free], stretch[free]
    counts = np.bincount(stretch, minlength=pulses.size + 1)
    if np.any(counts == 0) or falls.size < pulses.size + 3:
        raise ValueError(f"free falls in each stretch {counts.tolist()}, too few for a fit")
    cycle = np.round((falls - falls[0]) / period)

    # fit a common period and one offset a stretch
    matrix = np.zeros((falls.size, pulses.size + 2))
    matrix[:, 0] = cycle
    matrix[np.arange(falls.size), stretch + 1] = 1.0
    solution = np.linalg.lstsq(matrix, falls, rcond=None)[0]
    offsets = solution[1:]
    return offsets[:-1] - offsets[1:], float(solution[0])


def usable(errors, centre, margin=0.0):
    """True when the pulses lie within the window about the centre, far enough apart, and reach
    the centre with a margin on either side"""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        return False
    reach = 0.5 * np.ptp(errors)
    return bool(np.all(np.abs(errors - centre) <= WINDOW_PS) and np.ptp(errors) >= MIN_SPAN_PS
                and errors.min() - reach <= centre - margin
                and centre + margin <= errors.max() + reach)


def advance_at(errors, advances, target):
    """Advance at target from the line through the (e, A) points, no further than the points reach"""
    errors = np.asarray(errors, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if errors.shape != advances.shape or errors.size < 2:
        raise ValueError(f"{errors.size} errors against {advances.size} advances, 2 needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(advances))):
        raise ValueError("an error or advance is NaN or inf")
    if np.ptp(errors) <= 0:
        raise ValueError("the points share one error")
    reach = 0.5 * np.ptp(errors)
    if not errors.min() - reach <= target <= errors.max() + reach:
        raise ValueError(f"target {target:.3g} lies too far outside {errors.min():.3g} to "
                         f"{errors.max():.3g}")
    slope, level = np.polyfit(errors, advances, 1)
    return float(level + slope * target), float(slope)


# decks

def edge_points(edges, vdd, start_level=0.0):
    """PWL corners of (time, high) edges, each EDGE long"""
    points = [(0.0, start_level)]
    level = start_level
    for time, high in sorted(edges):
        target = vdd if high else 0.0
        if target == level:
            continue
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    return points


def buffer(source, out, fins):
    """The tdc bench's two-inverter buffer, with the wire load of its output"""
    return tdc.buffer(source, out, fins) + f"\nCw{out} {out} vss {{cwire*cap_scale}}"


def levels(vdd):
    """Static high and low nets through kit buffers, which every static code input takes"""
    return "\n".join([
        f"Vhigh high_set 0 {vdd}",
        "Xhigh vss vdd_src high_set high HB1xp67_ASAP7_75t_R",
        "Vlow low_set 0 0",
        "Xlow vss vdd_src low_set low HB1xp67_ASAP7_75t_R",
        "Cw_high high vss {cwire*cap_scale}",
        "Cw_low low vss {cwire*cap_scale}",
    ])


def code_nets(value, bits):
    return " ".join("high" if (value >> bit) & 1 else "low" for bit in range(bits - 1, -1, -1))


def control(stop, raw, vectors, alters=(), start=0.0, step=MAX_STEP):
    lines = [".options reltol=1e-4", ".control", *alters,
             f"tran 0.1p {stop:.6e} {start:.6e} {step} uic",
             f"write {raw} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def initial_conditions(state):
    return "\n".join(f".ic {name}={value:.6g}" for name, value in sorted(state.items()))


def final_state(data):
    """Last value of every node voltage, leaving out the devices' internal nodes"""
    return {name: float(values[-1]) for name, values in data.items()
            if name.startswith("v(") and "#" not in name}


class Bench:
    """Decks, runs and measurements at one corner"""

    def __init__(self, ctx, jobs=JOBS):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.jobs = jobs
        self.kit = spice.kit_include(ctx, KIT_CELLS)
        text = ctx.netlist.read_text(errors="replace")
        for name in ("tdc.sp", "dco.sp"):
            text += "\n" + (spice.ROOT / "spice" / name).read_text()
        self.devices = device_groups(subcircuits(text))
        self.setpoint_state = None
        self.ring_state = None
        self.latency = None
        self.natural_phase = None
        self.schedule = None
        self.period = None
        self.nominal_delays = None
        self.only = None

    def run(self, deck, folder, stem):
        """ngspice in a folder of its own, so two runs can go side by side"""
        ctx = dataclasses.replace(self.ctx, run_dir=self.ctx.run_dir / folder)
        spice.run(ctx, deck, stem)
        return spice.read_raw(ctx.run_dir / f"{stem}.raw")

    def parallel(self, tasks):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(lambda task: task(), tasks))

    # set-point deck

    def setpoint_deck(self, errors, trims, title):
        """p5 through ring stages from a source, pulse_gen and the TDC, one decision a cycle"""
        vdd = self.vdd
        count = len(errors)
        stop = count * CYCLE + SOURCE_EDGE + 5e-12

        # chain source, reference and trim code of every cycle
        source = []
        ref = []
        rises = []
        for k, error in enumerate(errors):
            source += [(k * CYCLE + SOURCE_EDGE, False), (k * CYCLE + SOURCE_EDGE + CYCLE / 2, True)]
            rise = k * CYCLE + self.natural_phase - error * 1e-12 - self.latency
            ref += [(rise, True), (rise + REF_HIGH, False)]
            rises.append(rise)
        trim_lines = []
        for bit in range(TRIM_BITS):
            edges = [(k * CYCLE + 10e-12, (trim >> bit) & 1 == 1) for k, trim in enumerate(trims)]
            start = vdd if (trims[0] >> bit) & 1 else 0.0
            trim_lines += [f"Vd{bit} d{bit}_set 0 {pwl(edge_points(edges, vdd, start))}",
                           f"Xbuffer_d{bit} vss vdd_src d{bit}_set d{bit} HB1xp67_ASAP7_75t_R",
                           f"Cw_d{bit} d{bit} vss {{cwire*cap_scale}}"]
        coarse = code_nets(COARSE, 6)
        fine = code_nets(FINE, 7)
        dither = code_nets(DITHER, 3)
        trim = " ".join(f"d{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
        taps = " ".join(f"t{i}" for i in range(7, -1, -1))
        lines = [
            spice.deck_head(self.ctx, title, ["tdc.sp"]) + self.kit,
            "Vss vss 0 0",
            f"Vchain vdd_chain 0 {vdd}",
            f"Vtdc vdd_tdc 0 {vdd}",
            f"Vpulse vdd_pulse 0 {vdd}",
            f"Vload vdd_load 0 {vdd}",
            f"Vsrc vdd_src 0 {vdd}",
            levels(vdd),
            *trim_lines,

            # ring stages p3 to p2, loaded as in the ring
            f"Vchain_src chain_src 0 {pwl(edge_points(source, vdd, vdd))}",
            buffer("chain_src", "p2d", 16),
            "Xheader vdd_chain vss high vring dco_header",
            f"Xstage2d vdd_chain vss vring {coarse} p2d p3d dco_stage",
            f"Xstage4 vdd_chain vss vring {coarse} p3d p4d dco_stage",
            f"Xstage5 vdd_chain vss vring {coarse} p4d p5 dco_stage",
            f"Xstage1 vdd_chain vss vring {coarse} p5 p1 dco_stage",
            f"Xstage2 vdd_chain vss vring {coarse} p1 p2 dco_stage",
            f"Xstage3 vdd_chain vss vring {coarse} p2 p3e dco_stage",
            f"Xfine vdd_chain vss {fine} p2 p3e p4d p5 dco_fine",
            spice.junctions("Ninj_idle p1 vss vss vss nmos_slvt l=20n nfin=24"),
            spice.junctions(RING_LOADS.format(p2="p2", p3="p3e", p4="p4d")),
            "".join(f"Cw_{net} {net} vss {{cwire*cap_scale}}\n"
                    for net in ("vring", "p3d", "p4d", "p5", "p1", "p2", "p3e")),

            # pulse_gen with the injector gate, its drain off the ring
            f"Vref ref_src 0 {pwl(edge_points(ref, vdd))}",
            buffer("ref_src", "ref", 4),
            f"Xpulse vdd_pulse vss ref high {coarse} pulse pulse_copy pulse_gen",
            "Xinject vdd_load vss pulse vdd_load inj_nmos",
            "Xrelease vdd_load vss vss pulse_copy release_q retime_ff",
            "Cw_pulse pulse vss {cwire*cap_scale}",
            "Cw_pulse_copy pulse_copy vss {cwire*cap_scale}",

            f"Xtdc vdd_tdc vss pulse_copy p5 high {coarse} {trim} {dither} {taps} tdc",
        ]
        if self.setpoint_state:
            lines.append(initial_conditions(self.setpoint_state))
        return "\n".join(lines) + "\n", stop, rises

    def settle_setpoint(self):
        """Nominal cycles far below the set-point, for the natural edge, the latency and a state"""
        self.latency = 24e-12
        self.natural_phase = SOURCE_EDGE + 100e-12
        errors = [FAR_PS] * SETTLE_CYCLES
        deck, stop, rises = self.setpoint_deck(errors, [TRIM_MID] * SETTLE_CYCLES,
                                        "* mismatch bench: set-point deck, settling")
        data = self.run(deck + control(stop, "settle.raw", []), "setpoint_settle", "settle")

        # take the last cycles, after the cold start
        late = range(SETTLE_CYCLES // 2, SETTLE_CYCLES)
        cycles = self.cycles(data, late, rises)
        self.latency = float(np.mean([cycle["latency"] for cycle in cycles]))
        self.natural_phase = float(np.mean([c["natural"] - k * CYCLE
                                            for k, c in zip(late, cycles)]))
        rises = measure.crossings(data["time"], data["v(p5)"], self.vdd / 2, "rise")
        delay = np.median([c["natural"] - rises[rises < c["natural"]][-1] for c in cycles])
        spice.log(f"set-point deck: p5 rise to p1 fall {delay * 1e12:.2f} ps")
        if any(c["code"] for c in cycles):
            raise spice.SimulationError("the settling cycles read a code above 0")
        self.setpoint_state = final_state(data)
        spice.log(f"set-point deck: natural p1 fall {self.natural_phase * 1e12:.2f} ps into a "
                  f"cycle, reference to pulse {self.latency * 1e12:.2f} ps, "
                  f"{len(self.setpoint_state)} node voltages kept")

    def setpoint_run(self, folder, stem, errors, trims, alters):
        """Cycles at the planned errors and trim codes, after one cycle below the first

        The first cycle after a restart lands about 0.5 ps off its plan, so it only clears the
        flops. It lies close below the first point, because the reference edge that follows a
        short low time comes about 0.4 ps early.
        """
        errors, trims = [errors[0] - LEAD_BELOW_PS] + list(errors), [TRIM_MID] + list(trims)
        deck, stop, rises = self.setpoint_deck(errors, trims, f"* mismatch bench: set-point, {stem}")
        vectors = ["v(p1)", "v(p5)", "v(pulse)"]
        vectors += [f"v(t{i})" for i in range(8)]
        data = self.run(deck + control(stop, f"{stem}.raw", vectors, alters), folder, stem)
        return self.cycles(data, range(1, len(errors)), rises)

    def cycles(self, data, indices, rises):
        """e, code, latency and p5-to-p1 delays of each cycle"""
        time = data["time"]
        half = self.vdd / 2
        pulse = measure.crossings(time, data["v(pulse)"], half, "rise")
        fall = measure.crossings(time, data["v(p1)"], half, "fall")
        p5_rise = measure.crossings(time, data["v(p5)"], half, "rise")
        p5_fall = measure.crossings(time, data["v(p5)"], half, "fall")
        p1_rise = measure.crossings(time, data["v(p1)"], half, "rise")
        result = []
        for k in indices:
            window = (k * CYCLE, (k + 1) * CYCLE)

            def inside(edges):
                found = edges[(edges >= window[0]) & (edges < window[1])]
                if found.size != 1:
                    raise spice.SimulationError(f"{found.size} edges in cycle {k}, one expected")
                return found[0]

            t0 = inside(pulse)
            natural = inside(fall)
            stop = inside(p5_rise)
            release = p5_fall[p5_fall > stop][:1]
            recovery = p1_rise[p1_rise > release[0]][:1] if release.size else release
            if recovery.size == 0:
                raise spice.SimulationError(f"p5 and p1 did not return after cycle {k}")
            bits = [np.interp(t0 + READ_AFTER, time, data[f"v(t{i})"]) > half for i in range(8)]
            result.append(dict(error=(natural - t0) * 1e12, code=int(sum(bits)),
                               t0=t0, natural=natural,
                               latency=t0 - rises[k],
                               fall_delay=(natural - stop) * 1e12,
                               rise_delay=(recovery[0] - release[0]) * 1e12))
        return result


    def boundary(self, folder, alters, centre):
        """1|2 boundary at mid-code from rising ladders"""
        ladders_errors, ladders_codes = [], []
        delays = []
        offset = 0.0
        low, high = -np.inf, np.inf
        for index in range(MAX_ROUNDS):
            plan = next_ladder(low, high, centre)
            planned = [error - offset for error in plan]
            errors, trims = list(planned), [TRIM_MID] * len(planned)
            cycles = self.setpoint_run(folder, f"round{index + 1}", errors, trims, alters)
            delays += [(cycle["fall_delay"], cycle["rise_delay"], cycle["latency"])
                       for cycle in cycles]
            achieved = np.array([cycle["error"] for cycle in cycles])
            codes = np.array([cycle["code"] for cycle in cycles])
            offset = float(np.mean(achieved - np.array(planned)))
            spice.log(f"{folder} round {index + 1}: " + ", ".join(
                f"{error:.2f} ps code {code}" for error, code in zip(achieved, codes)))
            ladders_errors.append(achieved)
            ladders_codes.append(codes)
            low, high = rising_bracket(ladders_errors, ladders_codes)
            if np.isfinite(low) and np.isfinite(high) and high - low <= RESOLUTION_PS:
                break
        else:
            raise spice.SimulationError(f"{folder}: the boundary lies between {low:.2f} and "
                                        f"{high:.2f} ps after {MAX_ROUNDS} ladders")
        fall_delay, rise_delay, latency = np.median(np.array(delays), axis=0)
        return dict(boundary=0.5 * (low + high), width=high - low,
                    fall_delay=float(fall_delay), rise_delay=float(rise_delay),
                    latency=float(latency))

    def trim_step(self, folder, offsets):
        """Shift of the tap1 edge from d = 0 to the top code, over the top code, on two copies of
        the start path

        Both copies of the dither, trim, dummy load and taps take the seed's offsets of the TDC's
        own devices.
        """
        vdd = self.vdd
        coarse = code_nets(COARSE, 6).split()
        dither = code_nets(DITHER, 3)
        lines = [spice.deck_head(self.ctx, f"* mismatch bench: trim step, {folder}") + self.kit,
                 "Vss vss 0 0", f"Vtdc vdd_tdc 0 {vdd}", f"Vsrc vdd_src 0 {vdd}", levels(vdd),
                 f"Vstart start_src 0 {pwl(edge_points([(TRIM_EDGE, True)], vdd))}",
                 buffer("start_src", "start", 8)]
        instances = {}
        for name, code in (("low", 0), ("top", TRIM_TOP)):
            lines += [
                f"Xdither_{name} vdd_tdc vss start {' '.join(coarse[:4])} {dither} "
                f"start_u_{name} tdc_dither",
                f"Xtrim_{name} vdd_tdc vss start_u_{name} {code_nets(code, TRIM_BITS)} start_t_{name} "
                "tdc_trim",
                spice.junctions(f"Ndummy_n_{name} vss start_t_{name} vss vss nmos_lvt l=20n nfin=2\n"
                                f"Ndummy_p_{name} vdd_tdc start_t_{name} vdd_tdc vdd_tdc pmos_lvt "
                                "l=20n nfin=2"),
                f"Xtaps_{name} vdd_tdc vss start_t_{name} {' '.join(coarse[:4])} "
                + " ".join(f"tap{k}_{name}" for k in range(7, -1, -1)) + " tdc_taps",
                "".join(f"Cw_{net}_{name} {net}_{name} vss {{cwire*cap_scale}}\n"
                        for net in ["start_u", "start_t"] + [f"tap{k}" for k in range(8)]),
            ]
            instances[name] = {"xdither.": f"n.xdither_{name}.", "xtrim.": f"n.xtrim_{name}.",
                               "xtaps.": f"n.xtaps_{name}.", "ndummy_n": f"ndummy_n_{name}",
                               "ndummy_p": f"ndummy_p_{name}"}

        # give both copies the TDC's own offsets
        alters = []
        for device, value in sorted(offsets.items()):
            group, path = device.split("/", 1)
            if group != "tdc":
                continue
            for mapping in instances.values():
                for prefix, instance in mapping.items():
                    if path.startswith(prefix):
                        alters.append(f"alter @{instance}{path[len(prefix):]}[delvtrand]="
                                      f"{value:.6e}")
        vectors = ["v(start)", "v(tap1_low)", "v(tap1_top)"]
        data = self.run("\n".join(lines) + "\n" + control(TRIM_EDGE + 0.25e-9, "trim.raw",
                                                          vectors, alters), folder, "trim")
        half = vdd / 2
        edges = {}
        for name in ("low", "top"):
            found = measure.crossings(data["time"], data[f"v(tap1_{name})"], half, "fall")
            found = found[found > TRIM_EDGE - EDGE]
            if found.size != 1:
                raise spice.SimulationError(f"{folder}: {found.size} edges on the d copy {name}")
            edges[name] = found[0]
        return (edges["top"] - edges["low"]) * 1e12 / TRIM_TOP

    # advance deck

    def ring_deck(self, title, ref_edges):
        """The ring with pulse_gen and inj_nmos on p1, loaded as in the loop"""
        vdd = self.vdd
        coarse = code_nets(COARSE, 6)
        fine = code_nets(FINE, 7)
        lines = [
            spice.deck_head(self.ctx, title, ["dco.sp"]) + self.kit,
            "Vss vss 0 0",
            f"Vring vdd_ring 0 {vdd}",
            f"Vpulse vdd_pulse 0 {vdd}",
            f"Vload vdd_load 0 {vdd}",
            f"Vsrc vdd_src 0 {vdd}",
            levels(vdd),
            f"Xdco vdd_ring vss high {coarse} {fine} p1 p2 p3 p4 p5 dco",
            spice.junctions(RING_LOADS.format(p2="p2", p3="p3", p4="p4")),
            ADVANCE_LOADS,
            f"Vref ref_src 0 {pwl(edge_points(ref_edges, vdd))}",
            buffer("ref_src", "ref", 4),
            f"Xpulse vdd_pulse vss ref high {coarse} pulse pulse_copy pulse_gen",
            "Xinject vdd_ring vss pulse p1 inj_nmos",
            "Cw_pulse pulse vss {cwire*cap_scale}",
            "Cw_pulse_copy pulse_copy vss {cwire*cap_scale}",
        ]
        if self.ring_state is None:
            lines.append(f".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 "
                         f"v(xdco.vring)={vdd}")
        else:
            lines.append(initial_conditions(self.ring_state))
        return "\n".join(lines) + "\n"

    def settle_ring(self):
        """Free ring from a cold start, whose final node voltages start every advance run"""
        deck = self.ring_deck("* mismatch bench: ring, settling", [])
        start = RING_SETTLE - 5e-12
        data = self.run(deck + control(RING_SETTLE, "settle.raw", [], start=start,
                                       step=SETTLE_STEP), "ring_settle", "settle")
        self.ring_state = final_state(data)

        # take the natural edges of the restarted ring, for aiming the pulses
        length = START_SKIP + (LEAD_PERIODS + PULSE_SPACING + TAIL_PERIODS + 2) / (RATIO * REFERENCE)
        deck = self.ring_deck("* mismatch bench: ring, schedule", [])
        data = self.run(deck + control(length, "schedule.raw", ["v(p1)", "v(p5)"]),
                        "ring_schedule", "schedule")
        falls = measure.crossings(data["time"], data["v(p1)"], self.vdd / 2, "fall")
        rises = measure.crossings(data["time"], data["v(p5)"], self.vdd / 2, "rise")
        self.schedule = falls[falls > START_SKIP]
        self.period = float(np.median(np.diff(self.schedule)))
        delay = np.median([fall - rises[rises < fall][-1] for fall in self.schedule])
        spice.log(f"ring settled at {1e-9 / self.period:.4f} GHz (c {COARSE}, f {FINE}), "
                  f"p5 rise to p1 fall {delay * 1e12:.2f} ps")

    def advance(self, folder, alters, period_shift, latency, centre=SETPOINT_PS, stem="advance"):
        """e and advance of two pulses about a centre, and the p5-to-p1 delay, in runs of the
        restarted ring

        The pulses are aimed at the nominal ring's edges, moved by the seed's change of period.
        A run whose pulses land outside centre +- WINDOW_PS, or closer together than MIN_SPAN_PS,
        is run again with the aims corrected by the misses.
        """
        first = np.flatnonzero(self.schedule > START_SKIP + LEAD_PERIODS * self.period)[0]
        edges = self.schedule[[first, first + PULSE_SPACING]]

        # The seed's ring also leaves the restart about one period's shift away from the nominal
        # one, so the shift is counted from one period before the first edge.
        edges = edges + ((edges - self.schedule[0]) / self.period + 1) * period_shift
        aims = np.array([centre + aim for aim in ADVANCE_AIMS_PS])
        for attempt in range(AIM_TRIES):
            advance = NOMINAL_ADVANCE_PS + NOMINAL_SLOPE * (aims[0] - SETPOINT_PS)
            t0 = edges - aims * 1e-12 - np.array([0.0, advance * 1e-12])
            ref = []
            for time in t0:
                ref += [(time - latency, True), (time - latency + 2 * self.period, False)]
            stop = t0[-1] + TAIL_PERIODS * self.period
            name = stem if attempt == 0 else f"{stem}{attempt + 1}"
            deck = self.ring_deck(f"* mismatch bench: advance, {folder}", ref)
            data = self.run(deck + control(stop, f"{name}.raw", ["v(p1)", "v(p5)", "v(pulse)"],
                                           alters), folder, name)

            # pair each pulse with the natural edge, then fit the phase before and after
            half = self.vdd / 2
            time = data["time"]
            pulses = measure.crossings(time, data["v(pulse)"], half, "rise")
            falls = measure.crossings(time, data["v(p1)"], half, "fall")
            rises = measure.crossings(time, data["v(p5)"], half, "rise")
            falls, rises = falls[falls > START_SKIP], rises[rises > START_SKIP]
            if pulses.size != aims.size:
                raise spice.SimulationError(f"{folder}: {pulses.size} pulses, {aims.size} planned")
            advances, period = phase_steps(falls, pulses, self.period)
            errors = measure.injection_errors(rises, pulses, falls, period) * 1e12
            spice.log(f"{folder} {name}, period moved {period_shift * 1e12:+.2f} ps: " + ", ".join(
                f"e {error:.2f} ps A {value * 1e12:.3f} ps"
                for error, value in zip(errors, advances)))
            misses = errors - aims
            if usable(errors, centre, HELD_MARGIN_PS):
                break
            edges = edges + misses * 1e-12
        else:
            raise spice.SimulationError(f"{folder}: the pulses missed their aims by "
                                        f"{np.round(misses, 2)} ps after {AIM_TRIES} runs")

        # take the own delay of the free cycles before the first pulse
        before = rises[rises < pulses[0] - period]
        delay = [falls[falls > rise][0] - rise for rise in before]
        return errors, advances * 1e12, float(np.median(delay)) * 1e12

    # one seed

    def seed(self, seed, centre):
        """Set-point before and after trim, and the advance, for one seed (None for nominal)"""
        folder = "nominal" if seed is None else f"seed{seed:02d}"
        if seed is None:
            offsets = {}
        else:
            offsets = draw_offsets(self.devices, seed)
            if self.only:
                offsets = {name: value for name, value in offsets.items()
                           if name.startswith(self.only)}
        setpoint_alters = alter_lines(offsets, {"tdc": "xtdc", "pulse_gen": "xpulse",
                                                "inj_nmos": "xinject", "ring_stage": "xstage1"})
        ring_alters = alter_lines(offsets, {"pulse_gen": "xpulse", "inj_nmos": "xinject",
                                            "ring_stage": "xdco.xstage5"})
        found = self.boundary(folder, setpoint_alters, centre)
        found["step"] = self.trim_step(folder, offsets)
        if seed is None:
            self.nominal_delays = found["fall_delay"] + found["rise_delay"]
        period_shift = (found["fall_delay"] + found["rise_delay"] - self.nominal_delays) * 1e-12
        errors, advances, delay = self.advance(folder, ring_alters, period_shift,
                                               found["latency"])

        # move the boundary onto the ring's own p5-to-p1 delay
        found["chain_boundary"] = found["boundary"]
        found["boundary"] += delay - found["fall_delay"]
        found["ring_delay"] = delay
        code, in_range = trim_code(found["boundary"], found["step"])
        found["code"], found["in_range"] = code, in_range
        found["trimmed"] = trimmed_error(found["boundary"], found["step"], code)
        found["advance"], found["slope"] = advance_at(errors, advances, SETPOINT_PS)

        # a trim out of range holds e away from e*, so the advance is run again there
        held = SETPOINT_PS + found["trimmed"]
        if not usable(errors, held):
            errors, advances, _ = self.advance(folder, ring_alters, period_shift,
                                               found["latency"], held, "held")
        found["advance_trimmed"], _ = advance_at(errors, advances, held)
        spice.log(f"{folder}: p5 to p1 {found['ring_delay']:.2f} ps in the ring, "
                  f"{found['fall_delay']:.2f} ps in the set-point deck")
        spice.log(f"{folder}: boundary {found['boundary']:.2f} ps (bracket "
                  f"{found['width']:.2f} ps), trim step {found['step']:.3f} ps, d {code}"
                  f"{'' if in_range else ' (out of range)'}, trimmed {found['trimmed']:+.2f} ps, "
                  f"A(e*) {found['advance']:.3f} ps, b {found['slope']:.3f}")
        return found


def main():
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="mismatch")
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2))
    parser.add_argument("--seed-list", type=int, nargs="+")
    parser.add_argument("--only", nargs="+", help="device name prefixes, such as tdc/xstop.")
    args = parser.parse_known_args(sys.argv[1:])[0]
    if ctx.corner != CORNER:
        raise spice.SimulationError(f"the mismatch bench runs at {CORNER} only, not {ctx.corner}")
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in
                                            (ctx.run_dir, ctx.header, ctx.netlist))
    seeds = tuple(args.seed_list) if args.seed_list else SEEDS[:args.seeds]
    spice.log(f"mismatch at {ctx.label}, {SIGMA_V * 1e3:g} mV sigma delvtrand on every FinFET of "
              f"the TDC, pulse_gen, inj_nmos and the ring stage from p5 to p1, seeds "
              f"{seeds[0]} to {seeds[-1]}, runs in {ctx.run_dir}")
    bench = Bench(ctx, args.jobs)

    # a run with mismatch on some devices alone shows where the spread comes from
    if args.only:
        bench.only = tuple(args.only)
        spice.log(f"mismatch on {', '.join(bench.only)} only")
    spice.log(f"{len(bench.devices)} devices get an offset")

    # settle both decks side by side, then the nominal
    bench.parallel([bench.settle_setpoint, bench.settle_ring])
    nominal = bench.seed(None, SETPOINT_PS)

    # run the seeds two at a time
    results = bench.parallel([lambda seed=seed: bench.seed(seed, nominal["boundary"])
                              for seed in seeds])
    boundaries = np.array([result["boundary"] for result in results])
    trimmed = np.array([result["trimmed"] for result in results])
    advances = np.array([result["advance"] for result in results])
    held = np.array([result["advance_trimmed"] for result in results])
    worst = measure.worst(held, "max")
    spice.log("seed  boundary  step   d  trimmed  A(e*)  A held")
    for seed, result in zip(seeds, results):
        spice.log(f"{seed:4d}  {result['boundary']:8.2f}  {result['step']:.3f}  "
                  f"{result['code']:2d}  {result['trimmed']:+7.2f}  {result['advance']:.3f}  "
                  f"{result['advance_trimmed']:.3f}")

    spice.figure("setpoint_nominal_ps", nominal["boundary"])
    spice.figure("setpoint_3sigma_ps", three_sigma(boundaries))
    spice.figure("setpoint_trimmed_worst_ps", float(np.max(np.abs(trimmed))))
    spice.figure("setpoint_trimmed_3sigma_ps", abs(float(np.mean(trimmed))) + three_sigma(trimmed))
    spice.figure("trim_out_of_range", float(sum(not result["in_range"] for result in results)))
    spice.figure("a_nominal_ps", nominal["advance"])
    spice.figure("a_spread_ps", three_sigma(advances))
    spice.figure("a_worst_ps", worst)
    spice.figure("spur_worst_dbc", spur_from_advance(worst * 1e-12))
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
