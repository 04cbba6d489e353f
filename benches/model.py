#!/usr/bin/env python3
"""Loop model bench"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import model, spice  # noqa: E402

KIT_CELLS = ("HB1xp67_ASAP7_75t_R", "BUFx4_ASAP7_75t_R")

# ring start phases of the cold starts, in cycles; the first run goes on to the stimulus
PHASES = (0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875)

# Cold starts must lock within 4 us; a run stops at lock or a little after 4 us.
COLD_CYCLES = 1100

# Stimulus: reference phase tones on bins of TONE_WINDOW cycles with Schroeder phases, each
# asking for a slip of an LSB over TONE_DIVISOR a cycle. The run starts in lock from the codes
# and gain that the first cold start calibrated, and the tones start at TONE_START and are
# measured from TONE_LEAD cycles later.
TONE_WINDOW = 1024
TONE_BINS = (6, 10, 14, 18, 24, 32)
TONE_DIVISOR = 16
TONE_START = 96
TONE_LEAD = 32


def leaf_cells():
    return tuple(sorted(path.stem for path in (spice.ROOT / "cells").glob("*.sch")))


def tones(fits):
    """(Hz, ps, radians) of each stimulus tone"""
    count = len(TONE_BINS)
    slip = fits["lsb_ps"] / TONE_DIVISOR
    found = []
    for index, tone in enumerate(TONE_BINS):
        share = tone / TONE_WINDOW
        found.append((share * model.FREF, slip / (2 * np.sin(np.pi * share)),
                      -np.pi * index * (index - 1) / count))
    return found


def cold_scenario(ndiv, phase):
    return {"ndiv": ndiv, "cycles": COLD_CYCLES, "start": "cold", "phase": phase,
            "stimulus": None, "stop_at_lock": True}


def stimulus_scenario(ndiv, fits, calibrated):
    """Start in lock from the last edge of a calibrated cold start, with the tones"""
    last = -1
    codes = {"coarse": int(calibrated["coarse"][last]), "fine": int(calibrated["fine"][last]),
             "ki_mantissa": int(calibrated["ki_mantissa"][last]),
             "ki_shift": int(calibrated["ki_shift"][last])}
    return {"ndiv": ndiv, "cycles": TONE_START + TONE_LEAD + TONE_WINDOW + 2, "start": "lock",
            "codes": codes,
            "stimulus": {"kind": "modulation", "cycle": TONE_START, "tones": tones(fits)}}


def tracking_window(table):
    """First cycle of the measured window, once the loop has held lock through the stimulus"""
    start = TONE_START + TONE_LEAD
    states = set(np.array(table["state"])[table["cycle"] >= TONE_START])
    if states != {"LOCKED"}:
        raise spice.SimulationError(f"the loop did not hold lock under the stimulus "
                                    f"({sorted(states)})")
    if table["cycle"][-1] < start + TONE_WINDOW - 1:
        raise spice.SimulationError("the stimulus run ended early")
    return start


def main(argv):
    parser = argparse.ArgumentParser(description="loop model bench")
    parser.add_argument("--ndiv", type=int, default=16)
    args, rest = parser.parse_known_args(argv)
    ndiv = int(os.environ.get("SIGNOFF_NDIV") or args.ndiv)
    ctx = spice.context(rest, cells=leaf_cells(), kit_cells=KIT_CELLS, name=f"model_n{ndiv}")
    ctx.run_dir, ctx.header, ctx.netlist = (Path(path).resolve() for path in
                                            (ctx.run_dir, ctx.header, ctx.netlist))
    spice.log(f"model bench at {ctx.label}, N = {ndiv}, runs in {ctx.run_dir}")

    # fit the blocks at this corner
    fits = model.fit(ctx, ndiv)
    (ctx.run_dir / "fits.json").write_text(json.dumps(fits, indent=1))
    model.print_fits(fits)

    # cold starts, two at a time; the stimulus starts from the first one's calibration
    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(model.run, ctx, fits, cold_scenario(ndiv, PHASES[0]), "cold_0")
        stimulus = pool.submit(lambda: model.run(ctx, fits, stimulus_scenario(
            ndiv, fits, first.result()), "stimulus"))
        others = [pool.submit(model.run, ctx, fits, cold_scenario(ndiv, phase), f"cold_{index}")
                  for index, phase in enumerate(PHASES[1:], start=1)]
        tables = [first.result()] + [future.result() for future in others]
        stimulus_table = stimulus.result()
    window_start = tracking_window(stimulus_table)

    # worst cold-start lock time
    times = []
    for phase, table in zip(PHASES, tables):
        lock = model.lock_time_us(table, model.start_cycle(table))
        spice.log(f"cold start from ring phase {phase:.3f}: locked after {lock:.3f} us")
        times.append(lock)

    # identify the loop's gain under the stimulus
    # The tones ask for a slip of LSB/16 a cycle, a seventh of one fine code, so their own gains
    # scatter about the loop equations with the fine code's limit cycle. The figures therefore
    # come from the loop equations at the gain that the run shows: KI from the calibration, the
    # fine code's step from the DCO fit and the TDC's mean reading against e over the window.
    b = fits["strength"]
    ki = float(stimulus_table["ki"][-1])
    tdc_slope = model.tdc_gain_per_ps(stimulus_table, window_start)
    loop_gain = ki * fits["ps_per_code"] * tdc_slope
    design_gain = ki * fits["ps_per_code"] / fits["lsb_ps"]
    bandwidth = model.loop_bandwidth_hz(b, loop_gain)
    sweep = np.geomspace(0.1e6, 100e6, 400)
    peaking = model.peaking_db(np.abs(model.loop_equations(b, loop_gain, sweep)[1]))

    # check the identified loop against the tones
    frequencies = np.array([tone[0] for tone in tones(fits)])
    gains = model.ftl_transfer(stimulus_table, fits, frequencies, window_start, "fine")
    jitter = model.jitter_transfer(stimulus_table, frequencies, window_start)
    theory, _ = model.loop_equations(b, loop_gain, frequencies)
    for frequency, gain, expected, transfer in zip(frequencies, gains, np.abs(theory), jitter):
        spice.log(f"  {frequency / 1e6:5.2f} MHz: FTL {gain:.3f} (loop equations {expected:.3f}), "
                  f"jitter transfer {transfer:.4f}")
    try:
        tone_gain = model.fit_loop_gain(b, frequencies, gains)
        tone_bandwidth = model.loop_bandwidth_hz(b, tone_gain)
    except ValueError as error:
        spice.log(f"no loop fits the tones' own gains: {error}")
        tone_gain = tone_bandwidth = None
    window = stimulus_table["cycle"] >= window_start
    error = stimulus_table["e_ps"][window]

    spice.figure("ki", ki)
    spice.figure("tdc_lsb_in_loop_ps", 1 / tdc_slope)
    spice.figure("design_loop_gain", design_gain)
    spice.figure("loop_gain", loop_gain)
    if tone_gain is not None:
        spice.figure("tone_loop_gain", tone_gain)
        spice.figure("ftl_bw_tones_mhz", tone_bandwidth / 1e6)
    spice.figure("jtf_peaking_tones_db", model.peaking_db(jitter))
    spice.figure("stimulus_e_rms_ps", float(np.std(error)))
    spice.figure("ftl_bw_mhz", bandwidth / 1e6)
    spice.figure("jtf_peaking_db", peaking)
    spice.figure("cold_lock_us", max(times))
    spice.finish(ctx)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
