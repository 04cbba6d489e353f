"""DCO tuning bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ["dco_header", "dco_stage", "dco_fine"]
KIT_CELLS = ["HB1xp67_ASAP7_75t_R"]
BUFFER = "HB1xp67_ASAP7_75t_R"
BANDS = 64
CODES = 128
TARGET_GHZ = 4.0
PLOT = spice.ROOT / "doc" / "img" / "dco_tuning_tt.png"

# transient lengths in predicted periods
SWEEP_PERIODS = 4.4
DETAIL_PERIODS = 10.5
BATCH = 20

# step caps, with at least 50 steps a period on the sweep
SWEEP_STEP = 4e-12
SWEEP_STEPS_PER_PERIOD = 50
GAIN_STEP = 2e-12
DETAIL_STEP = 1e-12

# ring-node stand-ins for inj_nmos, the window clock, outbuf, divider and TDC replica
STANDINS = """
Vload vddl 0 {vdd}
Ninj p1 0 0 0 nmos_lvt l=20n nfin=24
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
"""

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
    """Kit buffers, unless the netlist already holds them"""
    if BUFFER.lower() in ctx.netlist.read_text(errors="replace").lower():
        return ""
    path = ctx.run_dir / "kit_cells.spice"
    path.write_text(spice.kit_subckts(KIT_CELLS))
    return f".include {path}\n"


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


def target_position(fast, slow, band, target):
    """Where the target lies in a band's fine span, 0 at fine 0 and 1 at the last fine code"""
    # period is close to linear in the fine code
    return (1 / target - 1 / fast[band]) / (1 / slow[band] - 1 / fast[band])


def bands_to_bracket(fast, slow, target):
    """Bands still to run before the band for the target is known, none once it is

    The position of the target in a band's span falls as the band rises, so the best band is one
    of the two adjacent bands on either side of position 0.5.
    """
    bands = sorted(band for band in fast if band in slow)
    if not bands:
        raise spice.SimulationError("no band was measured at both fine ends")
    position = {band: target_position(fast, slow, band, target) for band in bands}
    if bands[0] == 0 and position[0] <= 0.5 or bands[-1] == BANDS - 1 and position[BANDS - 1] >= 0.5:
        return []
    for low, high in zip(bands[:-1], bands[1:]):
        if position[low] >= 0.5 >= position[high]:
            if high == low + 1:
                return []

            # interpolate inside the bracket and run the two bands around the estimate
            estimate = low + (position[low] - 0.5) / (position[low] - position[high]) * (high - low)
            below = int(np.clip(np.floor(estimate), low, high - 1))
            return [band for band in (below, below + 1) if low < band < high]
    raise spice.SimulationError(f"the measured bands do not bracket {target} GHz")


def band_for_target(fast, slow, target):
    """Band whose fine span holds the target nearest its middle, and the fine code there"""
    best = None
    for band in sorted(band for band in fast if band in slow):
        if slow[band] <= target <= fast[band]:
            position = target_position(fast, slow, band, target)
            if best is None or abs(position - 0.5) < abs(best[1] - 0.5):
                best = (band, position)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target} GHz")
    band, position = best
    return band, int(round(position * (CODES - 1)))


def guess_period(top, bottom, band, fine):
    """Predicted period, linear in the band between the probed ends"""
    guess = top + (bottom - top) * band / (BANDS - 1)
    return guess * 1.05 if fine else guess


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


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--plot", action="store_true")
    parser.add_argument("--all-bands", action="store_true")
    options, _ = parser.parse_known_args()
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="dco")

    # Resolve the paths because ngspice runs inside the run folder and a relative --run-dir
    # would break the includes.
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in (ctx.run_dir, ctx.header, ctx.netlist))
    kit = kit_include(ctx)
    spice.log(f"dco bench at {ctx.label}, runs in {ctx.run_dir}")

    # find both ends to size the sweep runs
    spice.log("probing the top band")
    top = simulate(ctx, kit, [("top", 0, 0, 1 / 2.5e9)], SWEEP_PERIODS, 3, "probe", SWEEP_STEP)["top"][0]
    spice.log("probing the bottom band")
    bottom_run = simulate(ctx, kit, [("bottom", BANDS - 1, CODES - 1, 4.5 * top)], SWEEP_PERIODS, 3, "probe",
                          SWEEP_STEP)["bottom"]
    bottom = bottom_run[0]

    # sweep the carry pairs, or every band, at both fine ends
    bands = range(BANDS) if options.all_bands else carry_bands()
    runs = [((band, fine), band, fine, guess_period(top, bottom, band, fine))
            for band in bands for fine in (0, CODES - 1)]

    # The bottom probe already ran the last band at the last fine code with a longer lead-in.
    runs = [run for run in runs if run[0] != (BANDS - 1, CODES - 1)]
    spice.log(f"sweeping {len(runs) + 1} runs over {len(bands)} bands")
    sweep = simulate(ctx, kit, runs, SWEEP_PERIODS, 3, "sweep", SWEEP_STEP)
    sweep[(BANDS - 1, CODES - 1)] = bottom_run
    fast = {band: 1e-9 / period for (band, fine), (period, _) in sweep.items() if fine == 0}
    slow = {band: 1e-9 / period for (band, fine), (period, _) in sweep.items() if fine == CODES - 1}
    shares = overlaps(fast, slow)
    unmeasured = [band for band in bands if band + 1 in bands and band not in shares]
    if unmeasured:
        raise spice.SimulationError(f"no overlap for the pairs above bands {unmeasured}")
    worst = min(shares, key=shares.get)
    spice.log(f"least overlap between bands {worst} and {worst + 1} "
              f"({trailing_ones(worst)} trailing ones)")

    # bracket the band for the target and run its neighbours at fine 0
    for search in range(BANDS):
        more = bands_to_bracket(fast, slow, TARGET_GHZ)
        if not more:
            break
        runs = [((band, fine), band, fine, guess_period(top, bottom, band, fine))
                for band in more for fine in (0, CODES - 1)]
        neighbours = {min(max(band + offset, 0), BANDS - 1) for band in more for offset in (-1, 1)}
        runs += [((band, 0), band, 0, guess_period(top, bottom, band, 0))
                 for band in sorted(neighbours - set(more) - set(fast))]
        spice.log(f"bracketing {TARGET_GHZ} GHz with bands {', '.join(map(str, more))}")
        for (band, fine), (period, _) in simulate(ctx, kit, runs, SWEEP_PERIODS, 3, f"near{search}",
                                                  SWEEP_STEP).items():
            (fast if fine == 0 else slow)[band] = 1e-9 / period
    band, code = band_for_target(fast, slow, TARGET_GHZ)
    above, below = max(band - 1, 0), min(band + 1, BANDS - 1)
    missing = [other for other in (above, below) if other not in fast]
    if missing:
        runs = [((other, 0), other, 0, guess_period(top, bottom, other, 0)) for other in missing]
        for (other, _), (period, _) in simulate(ctx, kit, runs, SWEEP_PERIODS, 3, "edge", SWEEP_STEP).items():
            fast[other] = 1e-9 / period

    # measure fine gain and power near the target
    low = min(max(code - 8, 0), CODES - 17)
    high = low + 16
    guess = 1e-9 / TARGET_GHZ
    spice.log(f"fine gain and power at band {band} around fine code {code}")

    # The gain runs take a coarser step than the run at the code because the step lengthens the
    # period of both ends alike. At the ends of the fine range one of them is the run at the code,
    # and then both keep the finer step.
    gain_step = DETAIL_STEP if code in (low, high) else GAIN_STEP
    caps = {low: gain_step, high: gain_step, code: DETAIL_STEP}
    detail = simulate(ctx, kit, [(low, band, low, guess), (code, band, code, guess), (high, band, high, guess)],
                      DETAIL_PERIODS, 8, "detail", caps)
    kfine = (1e-9 / detail[low][0] - 1e-9 / detail[high][0]) / (high - low) * 1e3
    at_code = 1e-9 / detail[code][0]
    fine_target = int(np.clip(round(code + (at_code - TARGET_GHZ) * 1e3 / kfine), 0, CODES - 1))
    step = (fast[above] - fast[below]) / (below - above)
    spice.log(f"{at_code:.4f} GHz at band {band} fine {code}")

    spice.figure("fmin_ghz", float(min(min(fast.values()), min(slow.values()))))
    spice.figure("fmax_ghz", float(max(max(fast.values()), max(slow.values()))))
    spice.figure("overlap_pct", float(shares[worst] * 100))
    spice.figure("kfine_mhz", float(kfine))
    spice.figure("power_4g_mw", float(detail[code][1] * 1e3))
    spice.figure("band_4g", float(band))
    spice.figure("fine_4g", float(fine_target))
    spice.figure("fine_span_steps", float((fast[band] - slow[band]) / step))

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


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
