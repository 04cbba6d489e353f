"""Injection bench"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import measure, spice  # noqa: E402

CELLS = ["pulse_gen", "inj_nmos", "multi_start", "multi_pulse", "multi_nmos", "dco_header", "dco_stage",
         "dco_fine", "retime_ff"]
KIT_CELLS = ["BUFx4_ASAP7_75t_R", "HB1xp67_ASAP7_75t_R"]
REFERENCE = 250e6
RATIO = 16
SWEEP_RATIOS = (13, 19)
START_CODES = (17, 76)
COARSE_PROBE = 8
COARSE_TRIES = 2
FINE_PROBE = 32
SETUP = 25e-12
EDGE = 15e-12

# The loop holds e on the 1|2 TDC boundary, trimmed to e* = -3.5 ps at every corner and ratio.
# b is the least-squares slope of A(e) through the runs within e* +- WINDOW_PS. The aims are set
# inside the window by the aim tolerance, so a run that misses its aim still counts.
SETPOINT_PS = -3.5
WINDOW_PS = 2.9
WINDOW_AIMS_PS = (-0.87, -2.6, 0.87, 2.6)
MIN_POINTS = 3

# injection_strength is the secant of A(e) across 3.5 +- 2.9 ps, steeper than at the set-point
STRENGTH_PS = 3.5
SPREAD_PS = 2.9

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
RING_LOADS = spice.junctions("""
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
""")

# pulse_copy load: the real reset-release flop and a stand-in for the first TDC tap
COPY_LOADS = spice.junctions("""
Xrelease vdd_load vss vss pulse_copy release_q retime_ff
Ntap_n tap_out pulse_copy vss vss nmos_lvt l=20n nfin=4
Ntap_p tap_out pulse_copy vdd_load vdd_load pmos_lvt l=20n nfin=4
Ctap tap_out vss {1f*cap_scale}
""")

WIRES = "".join(f"Cw_{net} {net} vss {{cwire*cap_scale}}\n"
                for net in ("ref", "inj_en", "mode", "pulse", "pulse_copy"))

# In the default mode the replica line is quiet, so only the parts that load ref and the ring are
# run: the line's first stage and the later injectors' drains. This halves the deck.
QUIET = ["Xstart vdd_pulse vss vdd_pulse ref inj_en mode c5 c4 c3 c2 c1 c0 line1 multi_start",
         "Cw_line1 line1 vss {cwire*cap_scale}"]
LINE_SETTLE = 4.2e-9
LINE_REST = 2e-9

# Multiphase injection: the later pulses by ring node, in the order of the ring's falls
TAPS = {"p3": "xmulti.pulse3", "p5": "xmulti.pulse5", "p2": "xmulti.pulse2", "p4": "xmulti.pulse4"}


def code_lines(coarse, fine, vdd):
    """Enable and codes of the DCO through kit buffers"""
    levels = {"en": 1}
    levels.update({f"c{bit}": (coarse >> bit) & 1 for bit in range(6)})
    levels.update({f"f{bit}": (fine >> bit) & 1 for bit in range(7)})
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name}_source 0 {vdd * level:.4f}")
        lines.append(f"Xbuffer_{name} vss vdd_source {name}_source {name} HB1xp67_ASAP7_75t_R")
    return lines


class Bench:
    """Decks and measurements at one corner"""

    def __init__(self, ctx):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.half = ctx.vdd / 2
        self.kit = spice.kit_include(ctx, KIT_CELLS)
        self.coarse, self.fine = START_CODES
        self.target = 1 / (RATIO * REFERENCE)
        self.tag = ""
        self.coarse_period = None
        self.coarse_slope = None
        self.latency = None
        self.period = None
        self.schedules = {}
        self.ran_cap = None
        self.state = None
        self.line_state = None
        self.node_falls = None

        # Injection mode: 0 pulses p1 alone, 1 pulses every ring node. A caller such as the loop
        # bench can start every bench in multiphase mode through the context.
        self.mode = int(ctx.extra.get("injection_mode", 0))

    def head(self, title):
        lines = [spice.deck_head(self.ctx, title, includes=["dco.sp", "inject.sp"]) + self.kit]
        lines += ["Vss vss 0 0", "Vdd vdd 0 {vdd}", "Vpulse vdd_pulse 0 {vdd}",
                  "Vload vdd_load 0 {vdd}", "Vsource vdd_source 0 {vdd}"]
        return lines

    def ring(self):
        """DCO with its codes through kit buffers, loaded like the loop"""
        lines = code_lines(self.coarse, self.fine, self.vdd)
        lines.append("Xdco vdd vss en c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 p1 p2 p3 p4 p5 dco")
        lines.append(RING_LOADS)
        if self.state is None:
            lines.append(".ic v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)={vdd} v(p5)=0 v(xdco.vring)={vdd}")
        else:
            lines += [f".ic {name}={value:.6g}" for name, value in self.state.items()]
        return lines

    def injection(self, ref_source, enable_source, node=None):
        """The injectors in the bench's mode, fed through kit buffers, on the ring or on one node"""
        lines = [f"Vref ref_source 0 {ref_source}",
                 "Xbuffer_ref vss vdd_source ref_source ref BUFx4_ASAP7_75t_R",
                 f"Venable inj_en_source 0 {enable_source}",
                 "Xbuffer_inj_en vss vdd_source inj_en_source inj_en HB1xp67_ASAP7_75t_R",
                 f"Vmode mode_source 0 {self.vdd * self.mode:.4f}",
                 "Xbuffer_mode vss vdd_source mode_source mode HB1xp67_ASAP7_75t_R"]

        # the codes of the pulse replica and the line, where no ring brings them
        nodes = ["p1", "p2", "p3", "p4", "p5"] if node is None else [node] * 5
        if node is not None:
            lines += [line for line in code_lines(self.coarse, self.fine, self.vdd)
                      if line.split()[0] not in ("Ven", "Xbuffer_en")]
        lines += ["Xpulse vdd_pulse vss ref inj_en c5 c4 c3 c2 c1 c0 pulse pulse_copy pulse_gen",
                  f"Xinject vdd vss pulse {nodes[0]} inj_nmos"]
        if self.mode == 1:
            lines.append(f"Xmulti vdd_pulse vss ref inj_en mode c5 c4 c3 c2 c1 c0 f6 f5 f4 f3 f2 f1 f0 "
                         f"{' '.join(nodes[1:])} inject_multi")
            if node is None:
                lines += [f".ic {name}={value:.6g}" for name, value in self.settle_line().items()]
        else:
            lines += QUIET + [f"Xinject_{ring} vdd vss vss {name} multi_nmos"
                              for ring, name in zip(("p2", "p3", "p4", "p5"), nodes[1:])]
        return lines + [COPY_LOADS, WIRES]

    def settle_line(self):
        """Node voltages of the replica line 4 ns after a burst, as it idles between bursts in lock

        After a restart from uic, with the line's inner nodes at 0 V, the first burst runs up to
        10 ps a stage pair slow, so every multiphase run on the ring starts the line from this state.
        """
        if self.line_state is None:
            self.line_state = self.line_nodes("* injection bench, replica line settling",
                                              self.ref_pulse(0.2e-9), self.vdd, "line_settle",
                                              LINE_SETTLE)
            spice.log(f"replica line settled at c {self.coarse} f {self.fine}, "
                      f"{len(self.line_state)} node voltages")
        return self.line_state

    def rest_line(self, enable):
        """Node voltages of the idle replica line with ref low and inj_en at a level

        From uic the line's nodes start near a quarter of vdd, and at ss its first stage takes
        about 0.6 ns to rise through its 2-fin pull-up, so the settling wave fires every later
        pulse generator once before 0.35 ns. An enable setup run starts from this rest instead,
        as the line stands between bursts.
        """
        return self.line_nodes("* injection bench, replica line at rest", "0", enable,
                               "line_rest_" + ("high" if enable else "low"), LINE_REST)

    def line_nodes(self, title, ref_source, enable, stem, stop):
        """Final node voltages of the replica line alone, driven by ref_source and inj_en at enable"""
        lines = self.head(title)
        lines += self.injection(ref_source, f"{enable}", node="idle")
        lines.append("Vidle idle 0 {vdd}")
        data = self.simulate(lines, stem, stop, [], start=stop - 0.1e-9, step=FREE_STEP)
        state = {name: value for name, value in self.final_state(data).items()
                 if name.startswith("v(xmulti.")}
        if not state:
            raise spice.SimulationError(f"{stem} wrote no node of the replica line")
        return state

    def ref_pulse(self, rise):
        return f"PULSE(0 {self.vdd} {rise - EDGE / 2:.6e} {EDGE:g} {EDGE:g} 2n 4n)"

    def simulate(self, lines, stem, stop, vectors, start=0.0, step=None):
        """Transient from the initial conditions; no vectors writes every node"""
        stem = self.tag + stem
        lines += [f".tran 0.1p {stop:.6e} {start:.6e} {step or MAX_STEP} uic", ".control", "run",
                  f"write {stem}.raw {' '.join(vectors)}", ".endc", ".end", ""]
        spice.run(self.ctx, "\n".join(lines), stem)
        deck = (self.ctx.run_dir / f"{stem}.sp").read_text()
        self.ran_cap = round(min(spice.step_cap(deck)) * 1e15)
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
        self.line_state = None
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
        """Codes nearest the target period, the period being close to linear in each code

        Without a coarse slope from an earlier tuning, a probe 8 codes away measures it.
        """
        periods = {self.coarse: self.free_run(f"tune_c{self.coarse}")}
        if self.coarse_slope is None:
            base = self.coarse
            self.coarse += COARSE_PROBE if periods[base] < self.target else -COARSE_PROBE
            periods[self.coarse] = self.free_run(f"tune_c{self.coarse}")
            self.coarse_slope = (periods[self.coarse] - periods[base]) / (self.coarse - base)

        # step to the predicted band until it repeats
        for _ in range(COARSE_TRIES):
            nearest = min(periods, key=lambda code: abs(periods[code] - self.target))
            code = round(nearest + (self.target - periods[nearest]) / self.coarse_slope)
            code = int(np.clip(code, 0, 63))
            if code in periods:
                break
            self.coarse = code
            periods[code] = self.free_run(f"tune_c{code}")
        self.coarse = min(periods, key=lambda code: abs(periods[code] - self.target))
        self.coarse_period = periods[self.coarse]

        # trim with the fine code, whose step is far smaller than a band
        base = self.fine
        self.fine += FINE_PROBE if self.coarse_period < self.target else -FINE_PROBE
        probe = self.free_run(f"tune_f{self.fine}", keep_state=True)
        slope = (probe - self.coarse_period) / (self.fine - base)
        self.fine = int(np.clip(round(base + (self.target - self.coarse_period) / slope), 0, 127))
        spice.log(f"ring tuned to c {self.coarse} f {self.fine} for {1e-9 / self.target:.3f} GHz")

    def retarget(self, ratio):
        """Aim the next tuning at another divide ratio, from the band predicted by this one"""
        target = 1 / (ratio * REFERENCE)
        code = self.coarse + (target - self.coarse_period) / self.coarse_slope
        self.coarse = int(np.clip(round(code), 0, 63))
        self.fine = START_CODES[1]
        self.target = target
        self.tag = f"n{ratio}_"
        self.state = None
        self.line_state = None

    def settle(self, duration=SETTLE_TIME, stem="settle"):
        """Free run from the bench's state whose final node voltages start every later run

        inj_en is held high with ref low, as in every injection run, so no input moves at a restart.
        """
        if self.state is None:
            raise spice.SimulationError("no ring state to settle from")
        lines = self.head("* injection bench, settling")
        lines += self.ring()
        lines += self.injection("0", f"{self.vdd}")
        start = duration - 6 * self.target
        data = self.simulate(lines, stem, duration, [], start=start, step=FREE_STEP)
        falls = self.crossings(data, "p1", "fall")
        if falls.size < 4:
            raise spice.SimulationError("the ring stopped while settling")
        self.state = self.final_state(data)
        spice.log(f"settled at c {self.coarse} f {self.fine}, {1e-9 / np.median(np.diff(falls)):.3f} GHz, "
                  f"restarting from {len(self.state)} node voltages")

    # enable sequence without the ring

    def enable_run(self):
        """Enable raised while ref is high and dropped inside the pulse: one whole pulse only

        In multiphase mode every later pulse must come once too, in the same reference cycle.
        """
        multi = self.mode == 1
        lines = self.head("* injection bench, enable sequence")
        first = 0.2e-9
        rise_enable = first + 0.8e-9
        drop_enable = first + 4e-9 + 30e-12
        enable = (f"PWL(0 0 {rise_enable:.6e} 0 {rise_enable + EDGE:.6e} {self.vdd} "
                  f"{drop_enable:.6e} {self.vdd} {drop_enable + EDGE:.6e} 0)")
        lines += self.injection(self.ref_pulse(first), enable, node="idle")
        lines.append("Vidle idle 0 {vdd}")
        stop = first + 8.2e-9
        taps = [f"v({name})" for name in TAPS.values()] if multi else []
        data = self.simulate(lines, "enable_multi" if multi else "enable", stop,
                             ["v(ref)", "v(pulse)", "v(pulse_copy)", "i(vpulse)"] + taps)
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

        # every later pulse once, within a period of the first
        for node, name in TAPS.items() if multi else ():
            later = self.crossings(data, name, "rise")
            if later.size != 1 or not rises[0] < later[0] < rises[0] + 1.2 / (RATIO * REFERENCE):
                raise spice.SimulationError(f"expected one pulse on {node} after the first, saw {later.size}")
        if multi:
            spice.log("one pulse on every ring node in the armed cycle")

        # keep a latency that the set-point runs have already corrected
        if not multi or self.latency is None:
            self.latency = rises[0] - (first + 4e-9)
            spice.log(f"one pulse, {(falls[0] - rises[0]) * 1e12:.1f} ps wide on an idle node, "
                      f"{(rises[0] - ref_rises[1]) * 1e12:.1f} ps after ref")
        self.setup_runs(falls[0] - rises[0])

        # take one whole reference period holding the pulse
        window = (first + 1.95e-9, first + 5.95e-9)
        return measure.mean_power(data["time"], data["i(vpulse)"], self.vdd, *window)

    def setup_runs(self, width):
        """inj_en changed SETUP before the ref edge must give a whole pulse or none, on every node"""
        edge = 0.3e-9
        change = edge - SETUP
        names = ["pulse"] + (list(TAPS.values()) if self.mode == 1 else [])
        for rising in (True, False):
            before, after = (0, self.vdd) if rising else (self.vdd, 0)
            enable = (f"PWL(0 {before} {change - EDGE / 2:.6e} {before} "
                      f"{change + EDGE / 2:.6e} {after})")
            lines = self.head("* injection bench, enable setup")
            lines += self.injection(self.ref_pulse(edge), enable, node="idle")
            lines.append("Vidle idle 0 {vdd}")
            if self.mode == 1:
                lines += [f".ic {name}={value:.6g}" for name, value in self.rest_line(before).items()]
            stem = ("setup_rise" if rising else "setup_fall") + ("_multi" if self.mode == 1 else "")
            data = self.simulate(lines, stem, edge + 0.4e-9, [f"v({name})" for name in names])
            for name in names:
                rises = self.crossings(data, name, "rise")
                falls = self.crossings(data, name, "fall")
                peak = data[f"v({name})"][data["time"] > START_SKIP].max()
                if rising and (rises.size != 1 or falls.size != 1 or falls[0] - rises[0] < 0.95 * width):
                    raise spice.SimulationError(f"inj_en raised {SETUP * 1e12:.0f} ps before ref gave no "
                                                f"whole pulse on {name}")
                if not rising and peak > 0.1 * self.vdd:
                    raise spice.SimulationError(f"inj_en dropped {SETUP * 1e12:.0f} ps before ref left a runt "
                                                f"on {name}")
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
        taps = [f"v({name})" for name in TAPS.values()] if self.mode == 1 else []
        data = self.simulate(lines, stem, stop, ["v(p1)", "v(p5)", "v(pulse)", "v(pulse_copy)"] + taps)
        schedule, period = self.schedule_at(self.ran_cap)

        pulse_rise = self.crossings(data, "pulse", "rise")
        pulse_fall = self.crossings(data, "pulse", "fall")
        copy_rise = self.crossings(data, "pulse_copy", "rise")
        p1_fall = self.crossings(data, "p1", "fall")
        p5_rise = self.crossings(data, "p5", "rise")
        if pulse_rise.size != 1 or pulse_fall.size != 1:
            raise spice.SimulationError(f"expected one pulse in {stem}, saw {pulse_rise.size}")
        t0 = pulse_rise[0]

        try:
            error = measure.injection_errors(p5_rise, pulse_rise, p1_fall, period)[0]
        except ValueError as problem:
            spice.log(f"{self.tag}{stem}: no timing error ({problem})")
            return np.nan, np.nan, None

        # compare the falls after the pulse with the same ring left alone
        later = p1_fall[p1_fall > t0 + 1.5 * period]
        spacing = np.diff(later)
        if later.size < 2 or np.any(np.abs(spacing / period - 1) > 0.05):
            spice.log(f"{self.tag}{stem}: the ring did not settle to one edge a period after the pulse")
            return error, np.nan, None
        natural_falls = schedule[np.searchsorted(schedule, t0 + error - period / 2):]
        cycles = np.round((later - natural_falls[0]) / period).astype(int)
        if cycles[-1] >= natural_falls.size:
            raise spice.SimulationError(f"the schedule run is too short for {stem}")
        advances = natural_falls[cycles] - later
        edges = {"width": pulse_fall[0] - t0, "copy": copy_rise[copy_rise > t0 - 50e-12][0] - t0}
        spice.log(f"{self.tag}{stem}: e {error * 1e12:6.2f} ps, advance {advances.mean() * 1e12:6.2f} ps "
                  f"(cycles {' '.join(f'{a * 1e12:.2f}' for a in advances)})")

        # time the later pulses against their own nodes' natural falls
        if self.mode == 1:
            rises, widths = {}, {}
            for node, name in TAPS.items():
                up = self.crossings(data, name, "rise")
                down = self.crossings(data, name, "fall")
                if up.size != 1 or down.size != 1:
                    raise spice.SimulationError(f"expected one pulse on {node} in {stem}, saw {up.size}")
                rises[node], widths[node] = up[0], down[0] - up[0]
            edges["offsets"] = tap_offsets(t0, error, rises, self.node_falls)
            edges["widths"] = widths
            spice.log(f"{self.tag}{stem}: later pulses "
                      + ", ".join(f"{node} {edges['offsets'][node] * 1e12:+.2f} ps early, "
                                  f"{widths[node] * 1e12:.1f} ps wide" for node in TAPS))
        return error, float(advances.mean()), edges

    def schedule_run(self, step=MAX_STEP):
        """Free ring in the injection deck itself, for the natural p1 falls of every run"""
        lines = self.head("* injection bench, schedule")
        lines += self.ring()
        lines += self.injection("0", f"{self.vdd}")
        stop = START_SKIP + (LEAD_PERIODS + 1 + TAIL_PERIODS + 1) * self.target * 1.02
        stem = "schedule" if step == MAX_STEP else f"schedule_{step}"
        data = self.simulate(lines, stem, stop, [f"v(p{node})" for node in range(1, 6)], step=step)
        falls = self.crossings(data, "p1", "fall")
        if falls.size < 3:
            raise spice.SimulationError(f"the schedule holds only {falls.size} p1 falls")
        period = float(np.median(np.diff(falls)))
        self.schedules[self.ran_cap] = falls, period
        if step == MAX_STEP:
            self.schedules = {self.ran_cap: (falls, period)}
            self.schedule, self.period = falls, period
            self.node_falls = {f"p{node}": self.crossings(data, f"p{node}", "fall") for node in range(1, 6)}
        spice.log(f"{self.tag}schedule at {1e-9 / period:.4f} GHz, {self.ran_cap / 1e3:g} ps step cap")

    def schedule_at(self, cap):
        """Schedule run at the step cap of an injection run

        spice.run shrinks the cap of a run that stops on a too-small step. The ring's period moves
        by up to 0.08 ps a cycle between a 2 ps and a 1 ps cap, so such a run is compared with a
        schedule at its own cap.
        """
        if cap not in self.schedules:
            spice.log(f"running the schedule again at a {cap / 1e3:g} ps step cap")
            self.schedule_run(step=f"{cap / 1e3:g}p")
        if cap not in self.schedules:
            raise spice.SimulationError(f"the schedule did not run at a {cap / 1e3:g} ps step cap")
        return self.schedules[cap]


def window_slope(errors, advances, centre, half_width, min_points=MIN_POINTS):
    """Least-squares line of A(e) through the points within centre +- half_width

    Returns the slope, the line's value at the centre and the number of points. Fewer than
    min_points in the window, or points spanning less than half of it, raise.
    """
    errors = np.asarray(errors, dtype=float)
    advances = np.asarray(advances, dtype=float)
    if errors.ndim != 1 or errors.shape != advances.shape:
        raise ValueError(f"{errors.size} timing errors against {advances.size} advances")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(advances))):
        raise ValueError("the scan holds NaN or inf")
    if not (np.isfinite(centre) and np.isfinite(half_width) and half_width > 0):
        raise ValueError(f"window {centre} +- {half_width} is not a window")

    # keep the points in the window
    offset = errors - centre
    inside = np.abs(offset) <= half_width
    count = int(inside.sum())
    if count < min_points:
        raise ValueError(f"{count} points within {centre * 1e12:.2f} +- {half_width * 1e12:.2f} ps, "
                         f"at least {min_points} are needed")
    if np.ptp(offset[inside]) < half_width:
        raise ValueError(f"the points span {np.ptp(offset[inside]) * 1e12:.2f} ps, "
                         f"less than half the window")

    slope, level = np.polyfit(offset[inside], advances[inside], 1)
    return float(slope), float(level), count


def tap_offsets(first, error, rises, natural):
    """How early each later pulse comes against its own node's natural fall, beyond the first pulse

    first is the rise of the first pulse and error its timing error on p1. rises maps each later
    node to its pulse rise and natural maps every node, p1 included, to the falls of the free ring.
    A positive offset means the pulse comes earlier in its node's fall than the first one in p1's.
    """
    if not (np.isfinite(first) and np.isfinite(error)):
        raise ValueError("the first pulse has no time or no timing error")
    if natural is None or "p1" not in natural:
        raise ValueError("no natural falls of p1")
    p1_falls = np.asarray(natural["p1"], dtype=float)
    if p1_falls.size == 0:
        raise ValueError("no natural falls of p1")
    own = p1_falls[np.argmin(np.abs(p1_falls - (first + error)))]
    offsets = {}
    for node, rise in rises.items():
        falls = np.asarray(natural.get(node, []), dtype=float)
        after = falls[falls > own]
        if after.size == 0 or not np.isfinite(rise):
            raise ValueError(f"no natural fall of {node} after the one of p1")
        offsets[node] = float((after[0] - rise) - (own - first))
    return offsets


def worst_offset(offsets):
    """The offset furthest from zero, with its sign"""
    values = np.asarray(list(offsets.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the offsets must be a non-empty set of numbers")
    return float(values[np.argmax(np.abs(values))])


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


def largest_advance(bench, found, aims=SCAN_PS, refine=REFINE_STEPS):
    """Best of found and of a scan down the aims to the first that pairs with a positive advance,
    refined about the best by halving the aims' step refine times"""
    done = {}
    found = list(found)

    # A pulse that lands while p1 is still rising disturbs more than the next falling edge and
    # reads as a large negative advance (-80 ps at e = 100 ps, ss), so the scan goes on below it.
    for aim in aims:
        found += scan(bench, [aim], done)
        if np.isfinite(found[-1][1]) and found[-1][1] > 0:
            break

    # halve the step about the best point
    step = abs(aims[1] - aims[0])
    for _ in range(refine):
        step /= 2
        best = max((item for item in found if np.isfinite(item[1])), key=lambda item: item[1])
        found += [item for item in scan(bench, [best[0] * 1e12 - step, best[0] * 1e12 + step], done)
                  if not any(item is other for other in found)]
    valid = sorted((item for item in found if np.isfinite(item[1])), key=lambda item: item[0])
    return max(valid, key=lambda item: item[1]), valid


def setpoint_strength(bench):
    """b and A(e*) from the runs about the set-point, with the runs themselves

    The first aim is repeated, with the pulse latency corrected by its miss, until it lands
    within the aim tolerance. Every usable run in the window is a point of the fit.
    """
    runs = []
    for _ in range(AIM_TRIES):
        runs += scan(bench, [SETPOINT_PS + WINDOW_AIMS_PS[0]])
        if runs[-1][2] is None:
            raise spice.SimulationError("no usable injection at the set-point")
        miss = runs[-1][0] - (SETPOINT_PS + WINDOW_AIMS_PS[0]) * 1e-12
        bench.latency -= miss
        if abs(miss) < AIM_TOLERANCE:
            break
    runs += scan(bench, [SETPOINT_PS + aim for aim in WINDOW_AIMS_PS[1:]])

    # fit the usable runs
    usable = [run for run in runs if run[2] is not None]
    if len(usable) < len(runs):
        spice.log(f"{len(runs) - len(usable)} runs about the set-point gave no advance")
    slope, level, count = window_slope([run[0] for run in usable], [run[1] for run in usable],
                                       SETPOINT_PS * 1e-12, WINDOW_PS * 1e-12)
    spice.log(f"{bench.tag}b at e* = {SETPOINT_PS:g} ps is {slope:.4f}, A(e*) {level * 1e12:.2f} ps, "
              f"least squares over {count} points within +-{WINDOW_PS:g} ps")
    return slope, level, usable


def secant_strength(bench):
    """Secant of A(e) across STRENGTH_PS +- SPREAD_PS, with its two runs"""
    sides = scan(bench, [STRENGTH_PS - SPREAD_PS, STRENGTH_PS + SPREAD_PS])
    if any(item[2] is None for item in sides):
        raise spice.SimulationError(f"no usable injection beside e = {STRENGTH_PS:g} ps")
    (low_e, low_a, _), (high_e, high_a, _) = sides
    strength = (high_a - low_a) / (high_e - low_e)
    spice.log(f"{bench.tag}secant of A(e) from {low_e * 1e12:.2f} to {high_e * 1e12:.2f} ps is {strength:.4f}")
    return strength, sides


def main():
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--multi", action="store_true")
    options, rest = parser.parse_known_args(sys.argv[1:])
    ctx = spice.context(rest, cells=CELLS, kit_cells=KIT_CELLS, name="injection")

    # Resolve the paths because ngspice runs inside the run folder.
    ctx.run_dir, ctx.header, ctx.netlist = (path.resolve() for path in (ctx.run_dir, ctx.header, ctx.netlist))
    spice.log(f"injection bench at {ctx.label}, runs in {ctx.run_dir}")
    bench = Bench(ctx)

    # tune the ring and time the pulse
    bench.tune()
    bench.settle()
    power = bench.enable_run()
    bench.schedule_run()

    # fit A(e) about the set-point
    setpoint, advance, window = setpoint_strength(bench)
    centre = min(window, key=lambda run: abs(run[0] - SETPOINT_PS * 1e-12))

    # take the secant across 3.5 ps for injection_strength
    strength, sides = secant_strength(bench)

    # search for the largest advance, which lies at the top of the pairable range
    best, valid = largest_advance(bench, window + sides)
    spice.log(f"largest advance at e {best[0] * 1e12:.1f} ps")
    for error, value, _ in valid:
        spice.log(f"  e {error * 1e12:7.2f} ps  advance {value * 1e12:7.2f} ps")

    spice.figure("pulse_ps", centre[2]["width"] * 1e12)
    spice.figure("dtau1_ps", best[1] * 1e12)
    spice.figure("injection_strength", strength)
    spice.figure("b_setpoint", setpoint)
    spice.figure("a_setpoint_ps", advance * 1e12)
    spice.figure("pulse_copy_offset_ps", centre[2]["copy"] * 1e12)
    spice.figure("pulse_gen_power_mw", power * 1e3)

    # Repeat the set-point fit and the secant with a pulse on every ring node. No row reads these
    # figures, so only make multiphase asks for them, and CI's runs leave them out.
    if options.multi:
        bench.mode, bench.tag = 1, "multi_"
        multi_power = bench.enable_run()
        setpoint, advance, window = setpoint_strength(bench)
        centre = min(window, key=lambda run: abs(run[0] - SETPOINT_PS * 1e-12))
        strength, _ = secant_strength(bench)
        spice.figure("b_setpoint_multi", setpoint)
        spice.figure("a_setpoint_multi_ps", advance * 1e12)
        spice.figure("injection_strength_multi", strength)
        spice.figure("multi_offset_ps", worst_offset(centre[2]["offsets"]) * 1e12)
        spice.figure("pulse_multi_min_ps", min(centre[2]["widths"].values()) * 1e12)
        spice.figure("pulse_multi_max_ps", max(centre[2]["widths"].values()) * 1e12)
        spice.figure("multi_power_mw", (multi_power - power) * 1e3)
        bench.mode, bench.tag = 0, ""

    # sweep the divide ratio at tt only, on the set-point runs alone
    if ctx.corner == "tt":
        for ratio in SWEEP_RATIOS:
            bench.retarget(ratio)
            bench.tune()
            bench.settle()
            bench.schedule_run()
            setpoint, _, window = setpoint_strength(bench)
            centre = min(window, key=lambda run: abs(run[0] - SETPOINT_PS * 1e-12))
            spice.figure(f"b_setpoint_n{ratio}", setpoint)
            spice.figure(f"pulse_ps_n{ratio}", centre[2]["width"] * 1e12)
    spice.finish(ctx)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.log(f"failed: {error}")
        sys.exit(1)
