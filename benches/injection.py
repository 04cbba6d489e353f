"""Injection bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ["pulse_gen", "inj_nmos", "dco_header", "dco_stage", "dco_fine", "retime_ff"]
KIT_CELLS = ["BUFx4_ASAP7_75t_R", "HB1xp67_ASAP7_75t_R"]
TARGET_PERIOD = 250e-12
START_CODES = (17, 76)
FINE_PROBE = 32
SETPOINT_PS = 3.5
SETUP = 25e-12
SPREAD_PS = 2.9
EDGE = 15e-12

# Edge times below a picosecond are read from runs at MAX_STEP. The tuning and settling runs only
# pick codes and leave a state, so they take the coarser cap allowed for a frequency.
MAX_STEP = "2p"
FREE_STEP = "4p"

# The coarse bank's off-switch nodes float and take about 3 ns to settle, so every injection run
# starts from the state at the end of one long free run instead of from a kick. The settling run
# continues from the end of the fine tuning run, which already holds the final coarse code, so
# the two runs give those nodes 4 ns.
FREE_RUN = 1.6e-9
SETTLE_TIME = 2.4e-9

# A restart settles within START_SKIP. The pulse is aimed at the first natural fall LEAD_PERIODS
# later, which leaves at least one free cycle before a pulse half a period early. The p5 to p1
# delay that sets e is within 0.005 ps of its settled value in that first cycle.
START_SKIP = 100e-12
LEAD_PERIODS = 2.25
TAIL_PERIODS = 3.4

# Aimed timing errors of the advance scan, run from the top down until one pairs. An aim within
# REPEAT_PS of one already run gives the same result, so that run is used again.
SCAN_PS = [100.0, 80.0, 60.0, 40.0, 20.0]
REFINE_STEPS = 2
REPEAT_PS = 0.1
AIM_TRIES = 3
AIM_TOLERANCE = 0.3e-12

# ring-node stand-ins for the window clock, outbuf, divider and TDC replica
RING_LOADS = """
Nwin_n win_clk p2 vss vss nmos_lvt l=20n nfin=2
Nwin_p win_clk p2 vdd_load vdd_load pmos_lvt l=20n nfin=2
Nout_n out_in p3 vss vss nmos_lvt l=20n nfin=4
Nout_p out_in p3 vdd_load vdd_load pmos_lvt l=20n nfin=4
Ndiv_n div_clk p4 vss vss nmos_lvt l=20n nfin=4
Ndiv_p div_clk p4 vdd_load vdd_load pmos_lvt l=20n nfin=4
Nrep_n rep_out p5 vss vss nmos_lvt l=20n nfin=4
Nrep_p rep_out p5 vdd_load vdd_load pmos_lvt l=20n nfin=4
Cwin win_clk vss {1f*cap_scale}
Cout out_in vss {1f*cap_scale}
Cdiv div_clk vss {1f*cap_scale}
Crep rep_out vss {1f*cap_scale}
"""

# pulse_copy load: the real reset-release flop and a stand-in for the first TDC tap
COPY_LOADS = """
Xrelease vdd_load vss vss pulse_copy release_q retime_ff
Ntap_n tap_out pulse_copy vss vss nmos_lvt l=20n nfin=4
Ntap_p tap_out pulse_copy vdd_load vdd_load pmos_lvt l=20n nfin=4
Ctap tap_out vss {1f*cap_scale}
"""

WIRES = "".join(f"Cw_{net} {net} vss {{cwire*cap_scale}}\n"
                for net in ("ref", "inj_en", "pulse", "pulse_copy"))


class Bench:
    """Decks and measurements at one corner"""

    def __init__(self, ctx):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.half = ctx.vdd / 2
        self.kit = self.kit_include()
        self.coarse, self.fine = START_CODES
        self.latency = None
        self.period = None
        self.state = None

    def kit_include(self):
        text = self.ctx.netlist.read_text(errors="replace").lower()
        if all(name.lower() in text for name in KIT_CELLS):
            return ""
        path = self.ctx.run_dir / "kit_cells.spice"
        path.write_text(spice.kit_subckts(KIT_CELLS))
        return f".include {path}\n"

    def head(self, title):
        lines = [spice.deck_head(self.ctx, title, includes=["dco.sp"]) + self.kit]
        lines += ["Vss vss 0 0", "Vdd vdd 0 {vdd}", "Vpulse vdd_pulse 0 {vdd}",
                  "Vload vdd_load 0 {vdd}", "Vsource vdd_source 0 {vdd}"]
        return lines

    def ring(self):
        """DCO with its codes through kit buffers, loaded like the loop"""
        levels = {"en": 1}
        levels.update({f"c{bit}": (self.coarse >> bit) & 1 for bit in range(6)})
        levels.update({f"f{bit}": (self.fine >> bit) & 1 for bit in range(7)})
        lines = []
        for name, level in levels.items():
            lines.append(f"V{name} {name}_source 0 {self.vdd * level:.4f}")
            lines.append(f"Xbuffer_{name} vss vdd_source {name}_source {name} HB1xp67_ASAP7_75t_R")
        lines.append("Xdco vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5 dco")
        lines.append(RING_LOADS)
        if self.state is None:
            lines.append(".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(xdco.vring)={vdd}")
        else:
            lines += [f".ic {name}={value:.6g}" for name, value in self.state.items()]
        return lines

    def injection(self, ref_source, enable_source, node="p1"):
        """pulse_gen and inj_nmos fed through kit buffers"""
        return [f"Vref ref_source 0 {ref_source}",
                "Xbuffer_ref vss vdd_source ref_source ref BUFx4_ASAP7_75t_R",
                f"Venable inj_en_source 0 {enable_source}",
                "Xbuffer_inj_en vss vdd_source inj_en_source inj_en HB1xp67_ASAP7_75t_R",
                "Xpulse vdd_pulse vss ref inj_en pulse pulse_copy pulse_gen",
                f"Xinject vdd vss pulse {node} inj_nmos",
                COPY_LOADS, WIRES]

    def ref_pulse(self, rise):
        return f"PULSE(0 {self.vdd} {rise - EDGE / 2:.6e} {EDGE:g} {EDGE:g} 2n 4n)"

    def simulate(self, lines, stem, stop, vectors, start=0.0, step=None):
        """Transient from the initial conditions; no vectors writes every node"""
        lines += [f".tran 0.1p {stop:.6e} {start:.6e} {step or MAX_STEP} uic", ".control", "run",
                  f"write {stem}.raw {' '.join(vectors)}", ".endc", ".end", ""]
        spice.run(self.ctx, "\n".join(lines), stem)
        return spice.read_raw(self.ctx.run_dir / f"{stem}.raw")

    def crossings(self, data, name, edge):
        """Crossings of vdd/2, skipping the start in which the uic restart settles"""
        found = measure.crossings(data["time"], data[f"v({name})"], self.half, edge)
        return found[found > START_SKIP]

    @staticmethod
    def final_state(data):
        return {name: float(values[-1]) for name, values in data.items()
                if name.startswith("v(") and "#" not in name}

    # free-running ring

    def free_run(self, stem, keep_state=False):
        """Period of a ring started cold, optionally keeping its final node voltages"""
        self.state = None
        lines = self.head(f"* injection bench, free ring c {self.coarse} f {self.fine}")
        lines += self.ring()
        lines += self.injection("0", "0")
        data = self.simulate(lines, stem, FREE_RUN, [] if keep_state else ["v(p1)"], step=FREE_STEP)
        falls = self.crossings(data, "p1", "fall")
        falls = falls[falls > FREE_RUN / 3]
        if falls.size < 3:
            raise spice.SimulationError(f"the ring did not start in {stem}")
        if keep_state:
            self.state = self.final_state(data)
        return float(np.median(np.diff(falls)))

    def tune(self):
        """Codes nearest 4.0 GHz at this corner, the period being close to linear in each code"""
        first = self.free_run("tune_first")
        other = self.coarse + (8 if first < TARGET_PERIOD else -8)
        base, self.coarse = self.coarse, other
        second = self.free_run("tune_second")
        slope = (second - first) / (other - base)
        self.coarse = int(np.clip(round(base + (TARGET_PERIOD - first) / slope), 0, 63))
        coarse_period = self.free_run("tune_coarse")

        # trim with the fine code, whose step is far smaller than a band
        base, self.fine = self.fine, self.fine + (FINE_PROBE if coarse_period < TARGET_PERIOD else -FINE_PROBE)
        probe = self.free_run("tune_fine", keep_state=True)
        slope = (probe - coarse_period) / (self.fine - base)
        self.fine = int(np.clip(round(base + (TARGET_PERIOD - coarse_period) / slope), 0, 127))
        spice.log(f"ring tuned to c {self.coarse} f {self.fine}")

    def settle(self):
        """Free run from the fine tuning run's end whose final node voltages start every later run

        inj_en is held high with ref low, as in every injection run, so no input moves at a restart.
        """
        if self.state is None:
            raise spice.SimulationError("no tuning state to settle from")
        lines = self.head("* injection bench, settling")
        lines += self.ring()
        lines += self.injection("0", f"{self.vdd}")
        start = SETTLE_TIME - 6 * TARGET_PERIOD
        data = self.simulate(lines, "settle", SETTLE_TIME, [], start=start, step=FREE_STEP)
        falls = self.crossings(data, "p1", "fall")
        if falls.size < 4:
            raise spice.SimulationError("the ring stopped while settling")
        self.state = self.final_state(data)
        spice.log(f"settled at c {self.coarse} f {self.fine}, {1e-9 / np.median(np.diff(falls)):.3f} GHz, "
                  f"restarting from {len(self.state)} node voltages")

    # enable sequence without the ring

    def enable_run(self):
        """Enable raised while ref is high and dropped inside the pulse: one whole pulse only"""
        lines = self.head("* injection bench, enable sequence")
        first = 0.2e-9
        rise_enable = first + 0.8e-9
        drop_enable = first + 4e-9 + 30e-12
        enable = (f"PWL(0 0 {rise_enable:.6e} 0 {rise_enable + EDGE:.6e} {self.vdd} "
                  f"{drop_enable:.6e} {self.vdd} {drop_enable + EDGE:.6e} 0)")
        lines += self.injection(self.ref_pulse(first), enable, node="idle")
        lines.append("Vidle idle 0 {vdd}")
        stop = first + 8.2e-9
        data = self.simulate(lines, "enable", stop,
                             ["v(ref)", "v(pulse)", "v(pulse_copy)", "i(vpulse)"])
        rises = self.crossings(data, "pulse", "rise")
        falls = self.crossings(data, "pulse", "fall")
        copies = self.crossings(data, "pulse_copy", "rise")
        ref_rises = self.crossings(data, "ref", "rise")
        ref_falls = self.crossings(data, "ref", "fall")
        copy_falls = self.crossings(data, "pulse_copy", "fall")
        if rises.size != 1 or not first + 3.9e-9 < rises[0] < first + 4.1e-9:
            raise spice.SimulationError(f"expected one pulse at the second ref edge, saw {rises.size}")
        if copies.size != 3:
            raise spice.SimulationError(f"expected pulse_copy on all 3 ref edges, saw {copies.size}")
        if not np.all(copy_falls[:2] > ref_falls[:2]):
            raise spice.SimulationError("pulse_copy fell before ref")
        self.latency = rises[0] - (first + 4e-9)
        spice.log(f"one pulse, {(falls[0] - rises[0]) * 1e12:.1f} ps wide on an idle node, "
                  f"{(rises[0] - ref_rises[1]) * 1e12:.1f} ps after ref")
        self.setup_runs(falls[0] - rises[0])

        # take one whole reference period holding the pulse
        window = (first + 1.95e-9, first + 5.95e-9)
        return measure.mean_power(data["time"], data["i(vpulse)"], self.vdd, *window)

    def setup_runs(self, width):
        """inj_en changed SETUP before the ref edge must give a whole pulse or none"""
        edge = 0.3e-9
        change = edge - SETUP
        for rising in (True, False):
            before, after = (0, self.vdd) if rising else (self.vdd, 0)
            enable = (f"PWL(0 {before} {change - EDGE / 2:.6e} {before} "
                      f"{change + EDGE / 2:.6e} {after})")
            lines = self.head("* injection bench, enable setup")
            lines += self.injection(self.ref_pulse(edge), enable, node="idle")
            lines.append("Vidle idle 0 {vdd}")
            stem = "setup_rise" if rising else "setup_fall"
            data = self.simulate(lines, stem, edge + 0.15e-9, ["v(pulse)"])
            rises = self.crossings(data, "pulse", "rise")
            falls = self.crossings(data, "pulse", "fall")
            peak = data["v(pulse)"][data["time"] > START_SKIP].max()
            if rising and (rises.size != 1 or falls.size != 1 or falls[0] - rises[0] < 0.95 * width):
                raise spice.SimulationError(f"inj_en raised {SETUP * 1e12:.0f} ps before ref gave no whole pulse")
            if not rising and peak > 0.1 * self.vdd:
                raise spice.SimulationError(f"inj_en dropped {SETUP * 1e12:.0f} ps before ref left a runt")
        spice.log(f"inj_en changed {SETUP * 1e12:.0f} ps before ref gives a whole pulse or none")

    # one injection into the running ring

    def inject(self, error_ps, stem):
        """Pulse aimed at a timing error, giving e, the advance and the pulse edges"""
        natural = self.schedule[self.schedule > START_SKIP + LEAD_PERIODS * self.period]
        if natural.size == 0:
            raise spice.SimulationError(f"the schedule run is too short for {stem}")
        natural = natural[0]
        rise = natural - error_ps * 1e-12 - self.latency
        lines = self.head(f"* injection bench, e {error_ps:g} ps")
        lines += self.ring()
        lines += self.injection(self.ref_pulse(rise), f"{self.vdd}")
        stop = natural + TAIL_PERIODS * self.period
        data = self.simulate(lines, stem, stop, ["v(p1)", "v(p5)", "v(pulse)", "v(pulse_copy)"])

        pulse_rise = self.crossings(data, "pulse", "rise")
        pulse_fall = self.crossings(data, "pulse", "fall")
        copy_rise = self.crossings(data, "pulse_copy", "rise")
        p1_fall = self.crossings(data, "p1", "fall")
        p5_rise = self.crossings(data, "p5", "rise")
        if pulse_rise.size != 1 or pulse_fall.size != 1:
            raise spice.SimulationError(f"expected one pulse in {stem}, saw {pulse_rise.size}")
        t0 = pulse_rise[0]

        try:
            error = measure.injection_errors(p5_rise, pulse_rise, p1_fall, self.period)[0]
        except ValueError as problem:
            spice.log(f"{stem}: no timing error ({problem})")
            return np.nan, np.nan, None

        # compare the falls after the pulse with the same ring left alone
        later = p1_fall[p1_fall > t0 + 1.5 * self.period]
        spacing = np.diff(later)
        if later.size < 2 or np.any(np.abs(spacing / self.period - 1) > 0.05):
            spice.log(f"{stem}: the ring did not settle to one edge a period after the pulse")
            return error, np.nan, None
        natural_falls = self.schedule[np.searchsorted(self.schedule, t0 + error - self.period / 2):]
        cycles = np.round((later - natural_falls[0]) / self.period).astype(int)
        if cycles[-1] >= natural_falls.size:
            raise spice.SimulationError(f"the schedule run is too short for {stem}")
        advances = natural_falls[cycles] - later
        edges = {"width": pulse_fall[0] - t0, "copy": copy_rise[copy_rise > t0 - 50e-12][0] - t0}
        spice.log(f"{stem}: e {error * 1e12:6.2f} ps, advance {advances.mean() * 1e12:6.2f} ps "
                  f"(cycles {' '.join(f'{a * 1e12:.2f}' for a in advances)})")
        return error, float(advances.mean()), edges

    def schedule_run(self):
        """Free ring in the injection deck itself, for the natural p1 falls of every run"""
        lines = self.head("* injection bench, schedule")
        lines += self.ring()
        lines += self.injection("0", f"{self.vdd}")
        stop = START_SKIP + (LEAD_PERIODS + 1 + TAIL_PERIODS + 1) * TARGET_PERIOD * 1.02
        data = self.simulate(lines, "schedule", stop, ["v(p1)"])
        self.schedule = self.crossings(data, "p1", "fall")
        if self.schedule.size < 3:
            raise spice.SimulationError(f"the schedule holds only {self.schedule.size} p1 falls")
        self.period = float(np.median(np.diff(self.schedule)))
        spice.log(f"schedule at {1e-9 / self.period:.4f} GHz")


def scan(bench, points, done=None):
    """(e, advance, pulse edges) for each aimed error, reusing the runs in done"""
    results = []
    for aim in points:
        repeat = [aimed for aimed in (done or {}) if abs(aimed - aim) < REPEAT_PS]
        if repeat:
            spice.log(f"aim {aim:.2f} ps repeats {repeat[0]:.2f} ps")
            results.append(done[repeat[0]])
            continue
        stem = f"inject_{aim:+.2f}".replace(".", "p").replace("+", "").replace("-", "m")
        results.append(bench.inject(aim, stem))
        if done is not None:
            done[aim] = results[-1]
    return results


def largest_advance(bench, found):
    """Best of found and of a scan down to the first aim that pairs with a positive advance,
    refined twice about the best"""
    done = {}
    found = list(found)

    # A pulse that lands while p1 is still rising disturbs more than the next falling edge and
    # reads as a large negative advance (-80 ps at e = 100 ps, ss), so the scan goes on below it.
    for aim in SCAN_PS:
        found += scan(bench, [aim], done)
        if np.isfinite(found[-1][1]) and found[-1][1] > 0:
            break

    # halve the step about the best point
    step = abs(SCAN_PS[1] - SCAN_PS[0])
    for _ in range(REFINE_STEPS):
        step /= 2
        best = max((item for item in found if np.isfinite(item[1])), key=lambda item: item[1])
        found += [item for item in scan(bench, [best[0] * 1e12 - step, best[0] * 1e12 + step], done)
                  if not any(item is other for other in found)]
    valid = sorted((item for item in found if np.isfinite(item[1])), key=lambda item: item[0])
    return max(valid, key=lambda item: item[1]), valid


def main():
    ctx = spice.context(sys.argv[1:], cells=CELLS, kit_cells=KIT_CELLS, name="injection")

    # Resolve the paths because ngspice runs inside the run folder.
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in (ctx.run_dir, ctx.header, ctx.netlist))
    spice.log(f"injection bench at {ctx.label}, runs in {ctx.run_dir}")
    bench = Bench(ctx)

    # tune the ring and time the pulse
    bench.tune()
    bench.settle()
    power = bench.enable_run()
    bench.schedule_run()

    # aim at the set-point, correcting the aim by what each try missed
    for _ in range(AIM_TRIES):
        centre = scan(bench, [SETPOINT_PS])[0]
        if centre[2] is None:
            raise spice.SimulationError("no usable injection at the set-point")
        miss = centre[0] - SETPOINT_PS * 1e-12
        bench.latency -= miss
        if abs(miss) < AIM_TOLERANCE:
            break
    sides = scan(bench, [SETPOINT_PS - SPREAD_PS, SETPOINT_PS + SPREAD_PS])
    if any(item[2] is None for item in sides):
        raise spice.SimulationError("no usable injection beside the set-point")
    (low_e, low_a, _), (high_e, high_a, _) = sides
    strength = (high_a - low_a) / (high_e - low_e)
    spice.log(f"advance at the set-point {centre[1] * 1e12:.2f} ps, local slopes "
              f"{(centre[1] - low_a) / (centre[0] - low_e):.3f} and "
              f"{(high_a - centre[1]) / (high_e - centre[0]):.3f}")

    # search for the largest advance, which lies at the top of the pairable range
    best, valid = largest_advance(bench, [centre] + sides)
    spice.log(f"largest advance at e {best[0] * 1e12:.1f} ps")
    for error, advance, _ in valid:
        spice.log(f"  e {error * 1e12:7.2f} ps  advance {advance * 1e12:7.2f} ps")

    spice.figure("pulse_ps", centre[2]["width"] * 1e12)
    spice.figure("dtau1_ps", best[1] * 1e12)
    spice.figure("injection_strength", strength)
    spice.figure("pulse_copy_offset_ps", centre[2]["copy"] * 1e12)
    spice.figure("pulse_gen_power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
