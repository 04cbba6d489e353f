"""DCO tuning bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import injection  # noqa: E402
from ringinject import gain, measure, spice  # noqa: E402

CELLS = ["dco_header", "dco_stage", "dco_fine", "pulse_gen", "inj_nmos", "multi_start", "multi_pulse",
         "multi_nmos", "retime_ff"]
KIT_CELLS = ["HB1xp67_ASAP7_75t_R", "BUFx4_ASAP7_75t_R"]
BUFFER = "HB1xp67_ASAP7_75t_R"
BANDS = 64
CODES = 128
TARGET_GHZ = 4.0
PLOT = spice.ROOT / "doc" / "img" / "dco_tuning_tt.png"

# transient lengths in predicted periods
SWEEP_PERIODS = 4.4
BATCH = 20

# Every run takes at least 50 steps a period, and the probes and calibration runs are also capped
# at 4 ps.
SWEEP_STEP = 4e-12
SWEEP_STEPS_PER_PERIOD = 50

# calibration as the logic runs it
FREF = 250e6
NDIVS = range(13, 20)
BAND_CYCLES = 16
GAIN_CYCLES = 96
MID_CODE = 64
GAIN_CODES = (16, 112)
LOCAL_CODES = 4
A_STAR = 4.5e-12

# GAIN_TARGET carries 8 fraction bits and FLL_SLOW is the aim in units of 2^-16
GAIN_TARGET = gain.reset_gain_target()
FLL_SLOW = round(A_STAR * FREF * 2**16)

# Lock range at N = 16, run at one temperature a corner: the one of the rows' temperatures
# nearest the corner's own.
ROW_TEMPS = (0, 105)
LOCK_NDIV = 16
LOCK_STEP = "4p"

# Sweeps of the lag a reference cycle, as shares of Dtau1 at the first and last cycle, and cycles
SLOW_SWEEP = (0.95, 1.6, 6)
FAST_SWEEP = (0.07, -0.07, 4)

# Multiphase injection takes the fast edge of the single-node sweep, searches its largest advance
# from 5 ps beyond the single-node one with one refinement, and sweeps the slow side faster.
MULTI_AIMS_PS = (5.0, -5.0, -15.0)
# At ff 0 C with held plates the ring stayed in lock to a lag of 1.25 times the burst's advance.
MULTI_SLOW_SWEEP = (0.6, 1.6, 8)

# The fast sweep's first pulse lands where one pulse gives back more than the first lag (about
# 9 ps at 5 ps at every corner), and the error walks down from there.
FAST_AIM = 5e-12

# A cycle is held when the pulse gives back at least this share of the cycle's lag, in its direction.
HOLD_SHARE = 0.75
SCHEDULE_PERIODS = 9

# The reference is a tanh-squared sine, whose edges of about 14 ps match the pulse source of
# the injection bench, so its latency holds. It has no breakpoints.
SHARPNESS = 100

# Multiphase injection: one injector on every node, so the reference predicts five times the range
INJECTORS = 5

# Drift of the ring period after a band change, at N = 16: into band 5 along the band search and
# from its complement, and the 31 to 32 carry both ways. Each run spends DRIFT_LEAD in the first
# band, and each period is the slope of the p1 rises over a window DRIFT_WIDTH wide.
DRIFT_CHANGES = ((6, 5), (58, 5), (31, 32), (32, 31))
DRIFT_TIMES = (5e-9, 20e-9)
DRIFT_WIDTH = 2e-9
DRIFT_LEAD = 3e-9
# A 2 ps cap gives each change's drift within 0.007 ps of a 1 ps cap at tt 0 C, at under half
# the CPU time (runs build/runs/drift_step_tt0_2p against the clean-clone run of 400e544);
# a 4 ps cap moved the 32 to 31 change by 0.057 ps
DRIFT_STEP = 2e-12
DRIFT_EDGE = 10e-12

# The two probes that give fmax and fmin run for five of the longest hold time constants that the
# holds are sized for (5 ns) and read the settled ring, because the range rows bind at these ends.
# Their first periods also show how far the sweep's short windows sit from the settled ring.
PROBE_SETTLE = 25e-9

# The lock-range runs start from a ring that has run this many of the slowest hold time constants
# since its cold start, because the plates' drain junctions keep moving the period until then.
SETTLE_TAUS = 5
PLATES = [f"v(xdco.xstage1.m{bit})" for bit in range(6)]

# ring-node stand-ins for the injectors, the window clock, outbuf, divider and TDC replica
STANDINS = spice.junctions("""
Vload vddl 0 {vdd}
Ninj p1 0 0 0 nmos_lvt l=20n nfin=24
Ninj_p2 p2 0 0 0 nmos_slvt l=20n nfin=12
Ninj_p3 p3 0 0 0 nmos_slvt l=20n nfin=12
Ninj_p4 p4 0 0 0 nmos_slvt l=20n nfin=12
Ninj_p5 p5 0 0 0 nmos_slvt l=20n nfin=12
Nwin_n win_clk p2 0 0 nmos_lvt l=20n nfin=2
Nwin_p win_clk p2 vddl vddl pmos_lvt l=20n nfin=2
Nout_n out_in p3 0 0 nmos_lvt l=20n nfin=4
Nout_p out_in p3 vddl vddl pmos_lvt l=20n nfin=4
Ndiv_n div_clk p4 0 0 nmos_lvt l=20n nfin=4
Ndiv_p div_clk p4 vddl vddl pmos_lvt l=20n nfin=4
Ntdc_n tdc_stop p5 0 0 nmos_lvt l=20n nfin=4
Ntdc_p tdc_stop p5 vddl vddl pmos_lvt l=20n nfin=4
Cwin win_clk 0 {1f*cap_scale}
Cout out_in 0 {1f*cap_scale}
Cdiv div_clk 0 {1f*cap_scale}
Ctdc tdc_stop 0 {1f*cap_scale}
""")

PORTS = "en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5"


def code_levels(ctx, coarse, fine):
    """Source level of every code input, enable included"""
    levels = {"en": ctx.vdd}
    for bit in range(6):
        levels[f"c{bit}"] = ctx.vdd * ((coarse >> bit) & 1)
    for bit in range(7):
        levels[f"f{bit}"] = ctx.vdd * ((fine >> bit) & 1)
    return levels


def trailing_ones(code):
    """Number of low bits that a step to code + 1 clears"""
    count = 0
    while code & 1:
        code >>= 1
        count += 1
    return count


def carry_bands(bands=BANDS):
    """Bands of the lowest and highest pair (c, c + 1) of every carry class"""
    classes = {}
    for band in range(bands - 1):
        classes.setdefault(trailing_ones(band), []).append(band)
    chosen = set()
    for members in classes.values():
        for band in (members[0], members[-1]):
            chosen.update((band, band + 1))
    return sorted(chosen)


def kit_include(ctx):
    return spice.kit_include(ctx, KIT_CELLS)


def build_deck(ctx, runs, kit):
    """One ngspice deck that runs every (stem, coarse, fine, tstop, step) in turn"""
    lines = [spice.deck_head(ctx, "* dco tuning", includes=["dco.sp"]) + kit]

    # power the DCO alone from vdd
    lines += ["Vdd vdd 0 {vdd}", "Vcode vddc 0 {vdd}"]

    # feed the codes through kit buffers
    for name in code_levels(ctx, 0, 0):
        lines.append(f"V{name} {name}_src 0 DC 0")
        lines.append(f"Xbuf_{name} 0 vddc {name}_src {name} {BUFFER}")
    lines.append(f"Xdco vdd 0 {PORTS} dco")
    lines.append(STANDINS)

    # Start every run with one node out of step and skip the operating point. The kit buffers
    # send the operating point into gmin stepping, which the gate loads turn into singular-matrix
    # warnings.
    lines.append(".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(xdco.vring)={vdd}")

    lines.append(".control")
    for stem, coarse, fine, tstop, step in runs:
        for name, level in code_levels(ctx, coarse, fine).items():
            lines.append(f"alter v{name} dc = {level:.4f}")
        lines.append(f"tran {step * 1e12:.3g}p {tstop * 1e12:.0f}p uic")
        lines.append(f"write {stem}.raw v(p1) i(vdd)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def period_and_power(time, node, current, vdd, periods_used):
    """Mean period and supply power over the last whole periods, or None if too few edges"""
    edges = measure.crossings(time, node, vdd / 2, "rise")
    if len(edges) < periods_used + 2:
        return None
    edges = edges[-(periods_used + 1):]
    period = (edges[-1] - edges[0]) / periods_used
    inside = time[(time > edges[0]) & (time < edges[-1])]
    window = np.concatenate([[edges[0]], inside, [edges[-1]]])
    power = -vdd * np.trapezoid(np.interp(window, time, current), window) / (edges[-1] - edges[0])
    return period, power


def read_run(ctx, stem, periods_used):
    """Period and power of one run from its raw file"""
    data = spice.read_raw(ctx.run_dir / f"{stem}.raw")
    return period_and_power(data["time"], data["v(p1)"], data["i(vdd)"], ctx.vdd, periods_used)


def simulate(ctx, kit, runs, length, periods_used, label, step_cap):
    """Run (key, coarse, fine, predicted period) points in batches, retrying short runs once

    step_cap is one cap for every run or a cap for each key.
    """
    results = {}
    pending = list(runs)
    for attempt in range(2):
        stretch = 1.1 if attempt == 0 else 2.5
        for number, start in enumerate(range(0, len(pending), BATCH)):
            chunk = pending[start:start + BATCH]
            stems = [(f"{label}_{coarse:02d}_{fine:03d}", coarse, fine, period * length * stretch,
                      min(step_cap[key] if isinstance(step_cap, dict) else step_cap,
                          period / SWEEP_STEPS_PER_PERIOD))
                     for key, coarse, fine, period in chunk]
            deck_stem = f"{label}_{attempt}_{number:02d}"
            spice.run(ctx, build_deck(ctx, stems, kit), deck_stem)
            for (key, *_), (stem, *_) in zip(chunk, stems):
                found = read_run(ctx, stem, periods_used)
                if found is not None:
                    results[key] = found
        pending = [run for run in pending if run[0] not in results]
        if not pending:
            return results
        spice.log(f"{len(pending)} {label} runs too short, rerunning them longer")
    missing = ", ".join(f"c{coarse} f{fine}" for _, coarse, fine, _ in pending)
    raise spice.SimulationError(f"no steady oscillation at {missing}")


def drift_deck(ctx, kit, first, second, fine, change, stop):
    """Deck of one band change from first to second at time change, the codes moving through the kit
    buffers"""
    lines = [spice.deck_head(ctx, "* dco band drift", includes=["dco.sp"]) + kit]
    lines += ["Vdd vdd 0 {vdd}", "Vcode vddc 0 {vdd}"]
    before, after = code_levels(ctx, first, fine), code_levels(ctx, second, fine)
    for name in before:
        source = f"DC {before[name]:.4f}"
        if after[name] != before[name]:
            source = (f"PWL(0 {before[name]:.4f} {change:.6e} {before[name]:.4f} "
                      f"{change + DRIFT_EDGE:.6e} {after[name]:.4f})")
        lines.append(f"V{name} {name}_src 0 {source}")
        lines.append(f"Xbuf_{name} 0 vddc {name}_src {name} {BUFFER}")
    lines.append(f"Xdco vdd 0 {PORTS} dco")
    lines.append(STANDINS)
    lines.append(".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(xdco.vring)={vdd}")
    lines += [".control", f"tran {DRIFT_STEP * 1e12:.3g}p {stop * 1e12:.0f}p uic",
              f"write drift.raw v(p1) {' '.join(PLATES)}", ".endc", ".end", ""]
    return "\n".join(lines)


def window_period(edges, start, stop):
    """Mean period over a window, the slope of a line through the edges inside it"""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges must be increasing times")
    if not stop > start:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is empty")
    if edges.size == 0 or edges[0] > start or edges[-1] < stop:
        raise ValueError(f"the edges do not cover the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise ValueError(f"only {inside.size} edges in the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def period_drift(edges, change, times=DRIFT_TIMES, width=DRIFT_WIDTH, ndiv=LOCK_NDIV):
    """Change of ndiv ring periods (one reference cycle) from the first to the second time after
    a band change at change"""
    early, late = (window_period(edges, change + time - width / 2, change + time + width / 2)
                   for time in times)
    return ndiv * (late - early)


def worst_drift(drifts):
    """(change, drift) of the largest drift either way"""
    if not drifts:
        raise ValueError("no band change was measured")
    values = {key: float(value) for key, value in drifts.items()}
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a drift is not a number")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def hold_time_constant(time, plate, change, period):
    """Time constant of a plate's approach to its final level, from a line through the log of
    what is left of its way while 30 % to 3 % are left

    The plate is averaged over one ring period. The start of the approach is left out because
    there the switch, which conducts while the plate swings below ground, charges it faster.
    """
    time = np.asarray(time, dtype=float)
    plate = np.asarray(plate, dtype=float)
    if time.ndim != 1 or time.shape != plate.shape or time.size < 2:
        raise ValueError("the plate needs a voltage for each time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(plate))) or np.any(np.diff(time) <= 0):
        raise ValueError("the plate waveform holds a point that is not a number")
    if not (period > 0 and time[0] <= change < time[-1] - 12 * period):
        raise ValueError("the plate waveform does not run twelve periods past the change")

    # average over one period
    width = 100
    grid = np.arange(time[0], time[-1], period / width)
    mean = np.convolve(np.interp(grid, time, plate), np.ones(width) / width, mode="valid")
    centres = grid[:mean.size] + period / 2

    # fit the tail
    start = float(np.interp(change, time, plate))
    final = float(np.mean(mean[centres > time[-1] - 10 * period]))
    if abs(final - start) < 0.05:
        raise ValueError(f"the plate moved only {abs(final - start) * 1e3:.1f} mV")
    left = (final - mean) / (final - start)
    chosen = (centres > change) & (left < 0.3) & (left > 0.03)
    if chosen.sum() < 10:
        raise ValueError("the plate has no tail between 30 % and 3 % of its way")
    slope = np.polyfit(centres[chosen], np.log(left[chosen]), 1)[0]
    if not slope < 0:
        raise ValueError("the plate does not settle")
    return float(-1 / slope)


def start_drift(time, node, vdd, settled, guess):
    """Period that a sweep window of a cold start reads, less the settled period, as the drift of
    LOCK_NDIV periods

    The window is the sweep run's own length for a predicted period guess, and it reads the last
    three whole periods in it, as the sweep does.
    """
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    if time.ndim != 1 or time.shape != node.shape or not np.all(np.isfinite(node)):
        raise ValueError("the start run needs a voltage for each time point")
    if not (np.isfinite(settled) and settled > 0 and np.isfinite(guess) and guess > 0):
        raise ValueError("the settled and predicted periods must be positive")
    window = time <= guess * SWEEP_PERIODS * 1.1
    found = period_and_power(time[window], node[window], np.zeros(window.sum()), vdd, 3)
    if found is None:
        raise ValueError("the start run has too few edges in the sweep's window")
    return LOCK_NDIV * (found[0] - settled)


def band_drift(ctx, kit):
    """Worst period drift after a band change, and the longest hold time constant"""
    stop = DRIFT_LEAD + DRIFT_TIMES[1] + DRIFT_WIDTH
    drifts = {}
    taus = {}

    # change the band and time the plates that it released
    for first, second in DRIFT_CHANGES:
        stem = f"drift_{first:02d}_{second:02d}"
        spice.run(ctx, drift_deck(ctx, kit, first, second, MID_CODE, DRIFT_LEAD, stop), stem)
        data = spice.read_raw(ctx.run_dir / "drift.raw")
        (ctx.run_dir / "drift.raw").rename(ctx.run_dir / f"{stem}.raw")
        rises = measure.crossings(data["time"], data["v(p1)"], ctx.vdd / 2, "rise")
        drifts[first, second] = period_drift(rises, DRIFT_LEAD)
        late = DRIFT_LEAD + DRIFT_TIMES[1]
        period = window_period(rises, late - DRIFT_WIDTH / 2, late + DRIFT_WIDTH / 2)
        released = [bit for bit in range(6) if (first >> bit) & 1 and not (second >> bit) & 1]
        for bit in released:
            tau = hold_time_constant(data["time"], data[PLATES[bit]], DRIFT_LEAD, period)
            taus[bit] = max(taus.get(bit, 0.0), tau)
        spice.log(f"band {first} to {second}: drift {drifts[first, second] * 1e12:+.4f} ps a reference cycle "
                  f"from {DRIFT_TIMES[0] * 1e9:g} to {DRIFT_TIMES[1] * 1e9:g} ns, released bits {released}")
    for bit in sorted(taus):
        spice.log(f"hold time constant of bit {bit}: {taus[bit] * 1e9:.2f} ns")
    change, worst = worst_drift(drifts)
    spice.log(f"largest drift after the change from band {change[0]} to {change[1]}")
    spice.figure("band_drift_ps", abs(worst) * 1e12)
    spice.figure("hold_tau_max_ns", max(taus.values()) * 1e9)

    return max(taus.values())


def overlaps(fast, slow):
    """Share of the lower band's fine span that the band above it also reaches, by pair (c, c + 1)"""
    shares = {}
    for band in sorted(fast):
        if band + 1 not in fast or band not in slow or band + 1 not in slow:
            continue
        low_top, low_bottom = fast[band + 1], slow[band + 1]
        if not low_top > low_bottom:
            raise spice.SimulationError(f"band {band + 1} has no fine span")
        common = min(low_top, fast[band]) - max(low_bottom, slow[band])
        shares[band] = common / (low_top - low_bottom)
    if not shares:
        raise spice.SimulationError("no pair of adjacent bands was measured")
    return shares


def window_count(freq_ghz, cycles):
    """Whole DCO cycles in a window of reference cycles, as the gated counter reads them"""
    freq_ghz = float(freq_ghz)
    if not np.isfinite(freq_ghz) or freq_ghz <= 0:
        raise ValueError(f"no count for a frequency of {freq_ghz} GHz")
    return int(np.floor(freq_ghz * 1e9 * cycles / FREF))


def count_target(ndiv, cycles):
    """Count that the logic aims at, in sixteenths of a DCO cycle, the ring running A* slow"""
    whole = cycles * ndiv
    return 16 * whole - (whole * FLL_SLOW >> 12)


def fll_target_ghz(ndiv):
    """Frequency at which the ring loses A* a reference cycle"""
    return ndiv * FREF / (1 + A_STAR * FREF) / 1e9


def band_search(counts, ndiv):
    """(band, None) once the logic's band search has decided, else (None, next band to count)

    counts maps a band to its 16-cycle count at fine code 64. The search keeps a bit while the
    count is at or above the target, then counts the neighbour on the far side of the target and
    keeps the nearer band, the searched one on a tie. An end band on the wrong side of the target
    is kept, and the fine code then shows whether the target is reachable.
    """
    target = count_target(ndiv, BAND_CYCLES)
    band = 0
    for bit in reversed(range(6)):
        trial = band | (1 << bit)
        if trial not in counts:
            return None, trial
        if 16 * counts[trial] >= target:
            band = trial
    if band not in counts:
        return None, band

    # count the neighbour on the far side
    fast = 16 * counts[band] >= target
    if (fast and band == BANDS - 1) or (not fast and band == 0):
        return band, None
    neighbour = band + 1 if fast else band - 1
    if neighbour not in counts:
        return None, neighbour
    if abs(16 * counts[neighbour] - target) >= abs(16 * counts[band] - target):
        return band, None
    return neighbour, None


def gain_trim(low_count, high_count, ndiv):
    """(D, m, s) that the logic takes from its gain counts at fine 16 and 112 for divide ratio
    ndiv"""
    difference = low_count - high_count
    try:
        mantissa, shift = gain.ki_setting(GAIN_TARGET, ndiv, difference)
    except gain.GainError as error:
        raise spice.SimulationError(str(error)) from None
    return difference, mantissa, shift


def calibrated_code(low_ghz, high_ghz, target_ghz):
    """Fine code at which the ring runs at the target, the period being close to linear in the code"""
    low, high = GAIN_CODES
    position = (1 / target_ghz - 1 / low_ghz) / (1 / high_ghz - 1 / low_ghz)
    code = low + position * (high - low)
    if not np.isfinite(code) or not 0 <= code <= CODES - 1:
        raise spice.SimulationError(f"{target_ghz:.4f} GHz lies outside the band's fine range (code {code:.1f})")
    return int(round(code))


def local_codes(code):
    """Codes LOCAL_CODES below and above a code, kept inside the fine range"""
    low = int(np.clip(code - LOCAL_CODES, 0, CODES - 1 - 2 * LOCAL_CODES))
    return low, low + 2 * LOCAL_CODES


def normalised_gain(local_hz, mantissa, shift, ndiv):
    """Fine gain after the trim over nominal, D_local m 2^-s (16 / N) / K: the trim aims KI D at
    K N / 16"""
    local_count = local_hz / FREF * GAIN_CYCLES * (GAIN_CODES[1] - GAIN_CODES[0])
    return local_count * mantissa / 2**shift * 16 / ndiv / (GAIN_TARGET / 256)


def worst_gain(values):
    """(value furthest from 1, least, greatest) of the normalised gains"""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the normalised gains must be a non-empty list of numbers")
    return float(values[np.argmax(np.abs(values - 1))]), float(values.min()), float(values.max())


def guess_period(top, bottom, band, fine):
    """Predicted period, linear in the band between the probed ends"""
    guess = top + (bottom - top) * band / (BANDS - 1)
    return guess * (1 + 0.05 * fine / (CODES - 1))


def calibrate(ctx, kit, top, bottom):
    """Band, trim and local gain of every divide ratio, from the logic's counts on this ring"""
    mid = {}
    counts = {}
    bands = {}

    # search the bands of all divide ratios together, one level of the search a batch
    for level in range(BANDS):
        wanted = set()
        for ndiv in NDIVS:
            if ndiv not in bands:
                band, needed = band_search(counts, ndiv)
                if band is None:
                    wanted.add(needed)
                else:
                    bands[ndiv] = band
        if not wanted:
            break
        spice.log(f"band search, counting bands {', '.join(map(str, sorted(wanted)))}")
        runs = [(band, band, MID_CODE, guess_period(top, bottom, band, MID_CODE)) for band in sorted(wanted)]
        for band, (period, _) in simulate(ctx, kit, runs, SWEEP_PERIODS, 3, f"search{level}", SWEEP_STEP).items():
            mid[band] = 1e-9 / period
            counts[band] = window_count(mid[band], BAND_CYCLES)

    # count each chosen band at the two gain codes
    runs = [((band, code), band, code, guess_period(top, bottom, band, code))
            for band in sorted(set(bands.values())) for code in GAIN_CODES]
    spice.log(f"gain counts at bands {', '.join(map(str, sorted(set(bands.values()))))}")
    gain_runs = simulate(ctx, kit, runs, SWEEP_PERIODS, 3, "gain", SWEEP_STEP)
    gain_ghz = {key: 1e-9 / period for key, (period, _) in gain_runs.items()}

    # find the calibrated code and run the codes around it
    codes = {}
    for ndiv, band in bands.items():
        codes[ndiv] = calibrated_code(gain_ghz[band, GAIN_CODES[0]], gain_ghz[band, GAIN_CODES[1]],
                                      fll_target_ghz(ndiv))
    runs = {(band, code): (band, code) for ndiv, band in bands.items() for code in local_codes(codes[ndiv])}
    runs = [(key, band, code, guess_period(top, bottom, band, code)) for key, (band, code) in sorted(runs.items())]
    spice.log("local gain around the calibrated codes")
    local_runs = simulate(ctx, kit, runs, SWEEP_PERIODS, 3, "local", SWEEP_STEP)

    # trim and normalise as the logic would
    results = {}
    for ndiv in NDIVS:
        band = bands[ndiv]
        low_count = window_count(gain_ghz[band, GAIN_CODES[0]], GAIN_CYCLES)
        high_count = window_count(gain_ghz[band, GAIN_CODES[1]], GAIN_CYCLES)
        difference, mantissa, shift = gain_trim(low_count, high_count, ndiv)
        low, high = local_codes(codes[ndiv])
        low_ghz, high_ghz = (1e-9 / local_runs[band, code][0] for code in (low, high))
        local_hz = (low_ghz - high_ghz) * 1e9 / (high - low)
        gain = normalised_gain(local_hz, mantissa, shift, ndiv)
        results[ndiv] = {"band": band, "code": codes[ndiv], "low_count": low_count, "high_count": high_count,
                         "difference": difference, "mantissa": mantissa, "shift": shift,
                         "local_mhz": local_hz / 1e6, "kfine_norm": gain, "low_ghz": low_ghz,
                         "high_ghz": high_ghz, "power": [local_runs[band, code][1] for code in (low, high)]}
        spice.log(f"N {ndiv}: band {band}, counts {low_count} and {high_count} (D {difference}), "
                  f"m {mantissa} s {shift}, code {codes[ndiv]}, {local_hz / 1e6:.4f} MHz a code, "
                  f"kfine_norm {gain:.4f}")
    return results, mid, gain_ghz


def plot(ctx, fast, slow, band, code):
    """Tuning curves at fine 0 and 127"""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = sorted(band for band in fast if band in slow)
    top = [fast[index] for index in bands]
    bottom = [slow[index] for index in bands]
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=110)
    axes.fill_between(bands, bottom, top, color="tab:blue", alpha=0.3, label="fine 0 to 127")
    axes.plot(bands, top, color="tab:blue", lw=1, label="fine 0")
    axes.plot(bands, bottom, color="tab:orange", lw=1, label="fine 127")
    axes.plot([band], [TARGET_GHZ], "k+", ms=10, label=f"4.0 GHz: c {band}, f {code}")
    axes.set_xlabel("coarse code c[5:0]")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"dco tuning, schematic, {ctx.label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    spice.log(f"tuning curves written to {PLOT}")


def runs_lock_range(ctx):
    """Whether this run's temperature is the one of the rows' temperatures nearest the corner's own"""
    own = spice.corners()[ctx.corner]["temp"]
    return all(abs(ctx.temp - own) <= abs(temp - own) for temp in ROW_TEMPS)


def free_period(falls, pulses, ndiv):
    """Mean free-running period, from a line through the p1 falls of each gap between pulses

    The two falls after each pulse are left out, because the ring is still settling there.
    """
    slopes = []
    for start, stop in zip(pulses[:-1], pulses[1:]):
        inside = falls[(falls > start) & (falls < stop)][2:]
        if inside.size >= ndiv // 2:
            slopes.append(np.polyfit(np.arange(inside.size), inside, 1)[0])
    if not slopes:
        raise ValueError("no free-running stretch between pulses")
    return float(np.mean(slopes))


def held_cycles(errors, pulses, period, ndiv):
    """Lag, advance and held flag of each reference cycle between two pulses

    The lag of a cycle is what the free ring loses against the reference in it, and the
    advance is what the pulse at its start gave back, so the error moves by the difference.
    A cycle is held when neither the error nor the edge moved by half a period or more, so the
    ring did not slip, and the pulse gave back at least HOLD_SHARE of the lag, in the lag's
    direction. Giving back more is held too, because the error is then still walking to the
    point that a falling lag holds.
    """
    errors = np.asarray(errors, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if errors.size != pulses.size or pulses.size < 2:
        raise ValueError("need an error for each of at least two pulses")
    lag = ndiv * period - np.diff(pulses)
    advance = errors[:-1] + lag - errors[1:]
    slipped = (np.abs(np.diff(errors)) >= period / 2) | (np.abs(advance) >= period / 2)
    held = ~slipped & (advance * np.sign(lag) >= HOLD_SHARE * np.abs(lag))
    return lag, advance, held


def sweep_edge(lag, advance, held, side):
    """Lag at the edge of lock that a sweep crossed

    On the slow side this is the largest advance that a pulse gave in a held cycle. The error
    passes the top of the advance curve on its way out of lock, however fast the sweep. On the
    fast side it is the smallest lag of a held cycle, because the pull of the pulse fades as the
    error grows more negative and the error cannot follow a sweep into that region. The sweep
    must start held and end out of lock, or it did not cross the edge.
    """
    lag = np.asarray(lag, dtype=float)
    advance = np.asarray(advance, dtype=float)
    held = np.asarray(held, dtype=bool)
    if not lag.size == advance.size == held.size or lag.size < 2:
        raise ValueError("the sweep needs a lag, an advance and a held flag for at least two cycles")
    if not np.all(np.isfinite(lag)) or not np.all(np.isfinite(advance)):
        raise ValueError("the sweep holds a lag or an advance that is not a number")
    if side not in ("slow", "fast"):
        raise ValueError(f"side must be slow or fast, not {side!r}")
    if not held[0]:
        raise spice.SimulationError(f"the {side} sweep did not start in lock")
    if held[-1]:
        raise spice.SimulationError(f"the {side} sweep ended still in lock")
    if side == "slow":
        return float(advance[held].max())
    return float(lag[held].min())


def free_running_span(fast_lag, slow_lag, ndiv):
    """Span in Hz of free-running frequency between two lags a reference cycle, at FREF"""
    if not fast_lag < slow_lag:
        raise ValueError(f"the fast edge ({fast_lag:.3g} s) must lie below the slow edge ({slow_lag:.3g} s)")
    period = 1 / FREF
    return ndiv / (period + fast_lag) - ndiv / (period + slow_lag)


def aim_for_lag(valid, lag):
    """Timing error on the rising side of the advance curve where the advance equals lag

    Below the lowest point of the scan the aim is that point.
    """
    points = sorted((error, advance) for error, advance, _ in valid)
    best = max(range(len(points)), key=lambda index: points[index][1])
    rising = points[:best + 1]
    errors = np.array([error for error, _ in rising])
    advances = np.array([advance for _, advance in rising])
    if advances.size < 2 or np.any(np.diff(advances) <= 0):
        raise spice.SimulationError("the advance scan does not rise towards its largest advance")
    return float(np.interp(lag, advances, errors))


def schedule(bench, step):
    """Natural p1 falls and free period of the settled ring in the sweep deck, at the sweep's step"""
    lines = bench.head("* dco bench, lock sweep schedule")
    lines += bench.ring()
    lines += bench.injection("0", f"{bench.vdd}")
    stop = injection.START_SKIP + SCHEDULE_PERIODS * bench.period
    data = bench.simulate(lines, f"sweep_schedule_{step}", stop, ["v(p1)"], step=step)
    falls = bench.crossings(data, "p1", "fall")
    if falls.size < 4:
        raise spice.SimulationError(f"the sweep schedule holds only {falls.size} p1 falls")
    return falls, float(np.median(np.diff(falls)))


def sweep_run(bench, stem, natural, period, lags, cycles, aim, step):
    """Ring under a reference whose lag a cycle ramps between two lags, one pulse a cycle"""
    first = natural[natural > injection.START_SKIP + injection.LEAD_PERIODS * period][0] - aim - bench.latency
    start_freq, end_freq = (1 / (LOCK_NDIV * period - lag) for lag in lags)

    # ramp the reference frequency, so the lag moves about evenly from the first cycle to the last
    chirp = (end_freq - start_freq) / ((cycles - 1) / start_freq)
    delay = f"(time-{first:.9e})"
    phase = f"({start_freq:.9e}*{delay}+{chirp / 2:.9e}*{delay}*{delay})"
    source = f"Bref ref_source 0 V={{vdd/2}}*(1+tanh({SHARPNESS}*sin(2*pi*{phase})))"

    lines = bench.head(f"* dco bench, lock sweep {stem}")
    lines += bench.ring()
    feed = bench.injection("0", f"{bench.vdd}")
    kept = [line for line in feed if not line.startswith("Vref ")]
    if len(kept) != len(feed) - 1:
        raise spice.SimulationError("the injection deck has no reference source to replace")
    lines += [source] + kept

    # stop two ring periods after the last pulse
    last = (np.sqrt(start_freq**2 + 2 * chirp * cycles) - start_freq) / chirp if chirp else cycles / start_freq
    stop = first + last + bench.latency + 2 * period
    data = bench.simulate(lines, stem, stop, ["v(p1)", "v(p5)", "v(pulse)"], step=step)

    pulses = bench.crossings(data, "pulse", "rise")
    falls = bench.crossings(data, "p1", "fall")
    rises = bench.crossings(data, "p5", "rise")
    if pulses.size != cycles + 1:
        raise spice.SimulationError(f"{stem} made {pulses.size} pulses, not {cycles + 1}")
    free = free_period(falls, pulses, LOCK_NDIV)
    errors = measure.injection_errors(rises, pulses, falls, free)
    lag, advance, held = held_cycles(errors, pulses, free, LOCK_NDIV)
    for number, (error, cycle_lag, cycle_advance, flag) in enumerate(zip(errors, lag, advance, held)):
        spice.log(f"{stem} cycle {number}: e {error * 1e12:7.2f} ps, lag {cycle_lag * 1e12:7.2f} ps, "
                  f"advance {cycle_advance * 1e12:7.2f} ps, {'held' if flag else 'not held'}")
    return lag, advance, held


def settle_time(hold_tau):
    """Time from a cold start after which the ring counts as settled"""
    if not (np.isfinite(hold_tau) and hold_tau > 0):
        raise ValueError(f"no settling time for a hold time constant of {hold_tau}")
    return SETTLE_TAUS * hold_tau


def lock_range(ctx, coarse, fine, hold_tau, multi=False):
    """Dtau1 from one pulse, then the lock range from two sweeps of the reference at N = 16"""
    bench = injection.Bench(ctx)
    bench.coarse, bench.fine = coarse, fine
    spice.log(f"lock range at N = {LOCK_NDIV} with the ring at c {coarse} f {fine}")

    # run the ring until its plates have settled
    bench.free_run("free", keep_state=True)
    bench.settle(settle_time(hold_tau) - injection.FREE_RUN, "settle_plates")
    bench.enable_run()
    bench.schedule_run()

    # largest advance of one pulse, as the injection bench finds it
    best, valid = injection.largest_advance(bench, [])
    dtau1 = best[1]
    spice.log(f"largest advance {dtau1 * 1e12:.2f} ps at e {best[0] * 1e12:.1f} ps")
    spice.figure("dtau1_ps", dtau1 * 1e12)

    # sweep out of lock on both sides, each starting at the error that its first lag holds
    step = LOCK_STEP
    natural, period = schedule(bench, step)
    edges = {}
    for side, (start, end, cycles) in (("slow", SLOW_SWEEP), ("fast", FAST_SWEEP)):
        aim = aim_for_lag(valid, start * dtau1) if side == "slow" else FAST_AIM
        spice.log(f"{side} sweep: lag {start * dtau1 * 1e12:.1f} to {end * dtau1 * 1e12:.1f} ps "
                  f"over {cycles} cycles, first pulse at e {aim * 1e12:.1f} ps")
        # The ring runs about 0.3 ps a period faster at half the cap, which shifts every lag by
        # 5 ps. A sweep that stopped on a too-small step and ran at a finer cap therefore sets the
        # cap and the schedule of the next one, whose lags reach only 3 ps past zero, and runs
        # again on that schedule if it did not start in lock.
        for attempt in range(2):
            lag, advance, held = sweep_run(bench, f"sweep_{side}", natural, period,
                                           (start * dtau1, end * dtau1), cycles, aim, step)
            ran = min(spice.step_cap((ctx.run_dir / f"{bench.tag}sweep_{side}.sp").read_text()))
            if ran >= spice.spice_number(step):
                break
            step = f"{ran * 1e12:g}p"
            natural, period = schedule(bench, step)
            if held[0]:
                break
            spice.log(f"the {side} sweep ran at a finer cap than its schedule; running it again at {step}")
        edges[side] = sweep_edge(lag, advance, held, side)
    spice.log(f"held from a lag of {edges['fast'] * 1e12:.2f} ps to {edges['slow'] * 1e12:.2f} ps a cycle")

    measured = free_running_span(edges["fast"], edges["slow"], LOCK_NDIV)
    theory = dtau1 * FREF / bench.period
    spice.figure("lock_range_mhz", measured / 1e6)
    spice.figure("lock_range_theory_mhz", theory / 1e6)
    spice.figure("lock_range_ratio", measured / theory)

    # No row reads the multiphase range, so only make multiphase asks for it.
    if not multi:
        return

    # The fast edge lies at the first lag below zero in both modes, because every injector pulls
    # down, so multiphase injection runs the largest advance and the slow sweep alone.
    bench.mode, bench.tag = 1, "multi_"
    aims = [best[0] * 1e12 + offset for offset in MULTI_AIMS_PS]
    best, valid = injection.largest_advance(bench, [], aims=aims, refine=1)
    dtau = best[1]
    spice.log(f"multiphase: largest advance {dtau * 1e12:.2f} ps at e {best[0] * 1e12:.1f} ps")
    start, end, cycles = MULTI_SLOW_SWEEP
    aim = aim_for_lag(valid, start * dtau)
    spice.log(f"multiphase slow sweep: lag {start * dtau * 1e12:.1f} to {end * dtau * 1e12:.1f} ps "
              f"over {cycles} cycles, first pulse at e {aim * 1e12:.1f} ps")
    lag, advance, held = sweep_run(bench, "sweep_slow", natural, period, (start * dtau, end * dtau), cycles,
                                   aim, step)
    bench.mode, bench.tag = 0, ""

    # Where the scan's largest advance comes from pulses that move the ring by about half a period
    # (121 ps at ss 105 C), the sweep starts outside the lock range. The multiphase figures, which
    # no row reads, are then left out with the reason in the log, and the default mode's stand.
    try:
        slow = sweep_edge(lag, advance, held, "slow")
    except spice.SimulationError as error:
        spice.log(f"multiphase lock range not measured: {error} (largest advance {dtau * 1e12:.2f} ps)")
        return
    spice.log(f"multiphase: held from a lag of {edges['fast'] * 1e12:.2f} ps to {slow * 1e12:.2f} ps a cycle")

    multi = free_running_span(edges["fast"], slow, LOCK_NDIV)
    spice.figure("dtau_multi_ps", dtau * 1e12)
    spice.figure("lock_range_multi_mhz", multi / 1e6)
    spice.figure("lock_range_multi_theory_mhz", INJECTORS * theory / 1e6)
    spice.figure("lock_range_multi_ratio", multi / (INJECTORS * theory))
    spice.figure("lock_range_multi_gain", multi / measured)


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--all-bands", action="store_true")
    parser.add_argument("--multi", action="store_true")
    options, _ = parser.parse_known_args()
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="dco")

    # Resolve the paths because ngspice runs inside the run folder and a relative --run-dir
    # would break the includes.
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in (ctx.run_dir, ctx.header, ctx.netlist))
    kit = kit_include(ctx)
    spice.log(f"dco bench at {ctx.label}, runs in {ctx.run_dir}")

    # find both ends, which give fmax and fmin and size the sweep runs
    spice.log(f"probing the top band for {PROBE_SETTLE * 1e9:g} ns")
    guess = 1 / 2.5e9
    top = simulate(ctx, kit, [("top", 0, 0, guess)], PROBE_SETTLE / guess, 3, "probe", SWEEP_STEP)["top"][0]
    spice.log(f"probing the bottom band for {PROBE_SETTLE * 1e9:g} ns")
    guess = 4.5 * top
    bottom = simulate(ctx, kit, [("bottom", BANDS - 1, CODES - 1, guess)], PROBE_SETTLE / guess, 3, "probe",
                      SWEEP_STEP)["bottom"][0]
    spice.figure("fmin_ghz", 1e-9 / bottom)
    spice.figure("fmax_ghz", 1e-9 / top)

    # read each probe's first periods as a sweep window would
    starts = {}
    for band, fine, settled in ((0, 0, top), (BANDS - 1, CODES - 1, bottom)):
        data = spice.read_raw(ctx.run_dir / f"probe_{band:02d}_{fine:03d}.raw")
        guess = guess_period(top, bottom, band, fine)
        starts[band] = start_drift(data["time"], data["v(p1)"], ctx.vdd, settled, guess)
        spice.log(f"band {band}, fine {fine}: the sweep's window reads the period {starts[band] * 1e12:+.4f} ps a "
                  f"reference cycle from the settled one")
    spice.figure("start_drift_ps", abs(worst_drift(starts)[1]) * 1e12)

    # Sweep the carry pairs, or every band, at both fine ends. These runs take 50 steps a period
    # with no 4 ps cap, so the two bands of a pair share one step rule.
    bands = range(BANDS) if options.all_bands else carry_bands()
    runs = [((band, fine), band, fine, guess_period(top, bottom, band, fine))
            for band in bands for fine in (0, CODES - 1)]
    spice.log(f"sweeping {len(runs)} runs over {len(bands)} bands")
    sweep = simulate(ctx, kit, runs, SWEEP_PERIODS, 3, "sweep", np.inf)
    fast = {band: 1e-9 / period for (band, fine), (period, _) in sweep.items() if fine == 0}
    slow = {band: 1e-9 / period for (band, fine), (period, _) in sweep.items() if fine == CODES - 1}
    shares = overlaps(fast, slow)
    unmeasured = [band for band in bands if band + 1 in bands and band not in shares]
    if unmeasured:
        raise spice.SimulationError(f"no overlap for the pairs above bands {unmeasured}")
    worst_pair = min(shares, key=shares.get)
    spice.log(f"least overlap between bands {worst_pair} and {worst_pair + 1} "
              f"({trailing_ones(worst_pair)} trailing ones)")
    spice.figure("overlap_pct", float(shares[worst_pair] * 100))

    # calibrate every divide ratio as the logic would
    results, mid, gain_ghz = calibrate(ctx, kit, top, bottom)
    worst, least, greatest = worst_gain([result["kfine_norm"] for result in results.values()])

    # figures near 4.0 GHz from the calibration at N = 16
    centre = results[16]
    band = centre["band"]
    low, high = local_codes(centre["code"])
    position = (1 / TARGET_GHZ - 1 / centre["low_ghz"]) / (1 / centre["high_ghz"] - 1 / centre["low_ghz"])
    fine_target = int(np.clip(round(low + position * (high - low)), 0, CODES - 1))
    neighbour = band + 1 if band + 1 in mid else band - 1
    if neighbour not in mid:
        raise spice.SimulationError(f"no neighbour of band {band} was counted")
    span = (gain_ghz[band, GAIN_CODES[0]] - gain_ghz[band, GAIN_CODES[1]]) * (CODES - 1) / (GAIN_CODES[1] - GAIN_CODES[0])

    spice.figure("kfine_norm", worst)
    spice.figure("kfine_norm_min", least)
    spice.figure("kfine_norm_max", greatest)
    spice.figure("kfine_mhz", float(centre["local_mhz"]))
    spice.figure("power_4g_mw", float(np.mean(centre["power"]) * 1e3))
    spice.figure("band_4g", float(band))
    spice.figure("fine_4g", float(fine_target))
    spice.figure("fine_span_steps", float(span / abs(mid[band] - mid[neighbour])))

    # keep the calibration for the record
    table = ctx.run_dir / "calibration.csv"
    keys = ["band", "code", "low_count", "high_count", "difference", "mantissa", "shift", "local_mhz", "kfine_norm"]
    rows = ["ndiv," + ",".join(keys)]
    rows += [f"{ndiv}," + ",".join(f"{result[key]:.5g}" for key in keys) for ndiv, result in results.items()]
    table.write_text("\n".join(rows) + "\n")
    spice.log(f"calibration table written to {table}")

    # keep the curves for the record
    table = ctx.run_dir / "tuning.csv"
    rows = ["band,f_fine0_ghz,f_fine127_ghz,overlap_with_next_pct"]
    for index in sorted(set(fast) | set(slow)):
        top_text = f"{fast[index]:.5f}" if index in fast else ""
        bottom_text = f"{slow[index]:.5f}" if index in slow else ""
        share = f"{shares[index] * 100:.2f}" if index in shares else ""
        rows.append(f"{index},{top_text},{bottom_text},{share}")
    table.write_text("\n".join(rows) + "\n")
    spice.log(f"tuning table written to {table}")

    if options.plot:
        plot(ctx, fast, slow, band, fine_target)

    hold_tau = band_drift(ctx, kit)

    if runs_lock_range(ctx):
        lock_range(ctx, band, fine_target, hold_tau, options.multi)
    else:
        spice.log(f"the lock range runs at one temperature a corner, not at {ctx.temp:g} C")
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
