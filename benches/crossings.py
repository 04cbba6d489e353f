"""Corner crossings"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
from ringinject import spice  # noqa: E402
import wireload  # noqa: E402

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "ringinject.toml"

# Longest first, so that the short runs fill the last slots.
BENCHES = ("tdc", "divider", "dco", "injection", "outbuf")

# the runs that CI leaves out, which the crossings keep
OPTIONS = {"dco": ("--multi",), "injection": ("--multi",)}


class CrossingError(RuntimeError):
    pass


def log(message):
    print(f"[crossings] {message}", file=sys.stderr, flush=True)


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    about: str

    @property
    def values(self):
        return dict(vdd=self.vdd, temp=self.temp, res_scale=self.res_scale,
                    cap_scale=self.cap_scale)


@dataclass
class Run:
    bench: str
    crossing: Crossing
    folder: Path
    cpu: str = ""
    failure: str | None = None
    commit: str = ""

    @property
    def label(self):
        return f"{self.bench} at {self.crossing.name}"


# crossings

def plan_crossings(table):
    """The crossings that the locked corners leave out, from the corners' own values"""
    for name in ("ss", "ff"):
        if name not in table:
            raise CrossingError(f"no corner {name} in the limits")
    slow, fast = table["ss"], table["ff"]
    low_vdd = min(corner["vdd"] for corner in table.values())
    cold = min(corner["temp"] for corner in table.values())
    hot = max(corner["temp"] for corner in table.values())

    def scales(corner):
        return dict(res_scale=corner["params"]["res_scale"],
                    cap_scale=corner["params"]["cap_scale"])

    def own(corner):
        return dict(vdd=corner["vdd"], temp=corner["temp"])

    crossings = [
        Crossing("ss_cold", "ss", vdd=slow["vdd"], temp=cold, **scales(slow),
                 about="ss transistors cold"),
        Crossing("ff_hot_low", "ff", vdd=low_vdd, temp=hot, **scales(fast),
                 about="ff transistors hot at the low supply"),
        Crossing("ss_fast_rc", "ss", **own(slow), **scales(fast),
                 about="ss transistors with ff passives"),
        Crossing("ff_slow_rc", "ff", **own(fast), **scales(slow),
                 about="ff transistors with ss passives"),
    ]
    for crossing in crossings:
        for key, value in crossing.values.items():
            if not math.isfinite(value):
                raise CrossingError(f"{crossing.name} has no {key}")
    return crossings


# rows

def load_rows(config=CONFIG, benches=BENCHES):
    """Rows of the configuration and its included limits whose figure one of the benches prints"""
    rows = wireload.spec_rows(config, CrossingError)
    wanted = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench not in benches:
            continue
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row.get('name')} has no limit")
        wanted.append(dict(name=row["name"], bench=bench, figure=figure, min=row.get("min"),
                           max=row.get("max"), unit=row.get("unit", ""),
                           corners=row.get("corners"), at=row.get("at"),
                           stretch=bool(row.get("stretch")),
                           out_of_reach=bool(row.get("out_of_reach"))))
    if not wanted:
        raise CrossingError(f"no rows in {config} take figures of {', '.join(benches)}")
    return wanted


def applies(row, crossing):
    """'required' where the row holds at the crossing, 'if printed' where it holds only if the
    bench prints its figure there (a row kept to other corners or swept over another key)"""
    required = True
    if row["corners"] is not None and crossing.corner not in row["corners"]:
        required = False
    for key, values in (row["at"] or {}).items():
        if key != "temp" or crossing.temp not in values:
            required = False
    return "required" if required else "if printed"


def margin(row, value):
    """Distance of a figure inside its limits, negative when a limit is missed"""
    return wireload.margin(row, value, CrossingError)


def judge_rows(rows, results, crossings):
    """Value, margin and verdict of every row at every crossing where it holds"""
    lines = []
    for row in rows:
        for crossing in crossings:
            figures = results.get((row["bench"], crossing.name))
            if figures is None:
                raise CrossingError(f"no run of {row['bench']} at {crossing.name}")
            value = figures.get(row["figure"])
            if applies(row, crossing) == "if printed" and value is None:
                continue
            if value is None:
                lines.append(dict(row=row, crossing=crossing, value=None, margin=None,
                                  verdict="not measured"))
                continue
            room = margin(row, value)
            verdict = "holds" if room >= 0 else "misses"
            if row["stretch"]:
                verdict += " (stretch)"
            elif row["out_of_reach"] and room < 0:
                verdict += " (out of reach)"
            lines.append(dict(row=row, crossing=crossing, value=value, margin=room,
                              verdict=verdict))
    return lines


def problems(runs, row_lines, out_of_reach=True):
    """Failed runs, rows not measured and rows missed; out_of_reach=False leaves out the misses
    of rows that the configuration lists as out of reach"""
    found = [f"{run.label} failed: {run.failure}" for run in runs if run.failure]
    for line in row_lines:
        where = f"row {line['row']['name']} at {line['crossing'].name}"
        if line["verdict"] == "not measured":
            found.append(f"{where} not measured")
        elif line["verdict"].startswith("misses") and not line["row"]["stretch"]:
            text = f"{where} misses its limit by {-line['margin']:.4g} {line['row']['unit']}"
            if line["row"]["out_of_reach"]:
                if not out_of_reach:
                    continue
                text = text.rstrip() + " (listed as out of reach)"
            found.append(text.rstrip())
    return found


# runs

def run_folder(prefix, bench, crossing):
    return ROOT / "build" / "runs" / f"{prefix}_{bench}_{crossing.name}"


def header_values(folder):
    """vdd, temp, res_scale and cap_scale that the run's corner header gave its decks"""
    path = folder / "header.spice"
    if not path.exists():
        raise CrossingError(f"{path} is missing")
    text = path.read_text()
    patterns = dict(vdd=r"^\.param vdd=(\S+)$", temp=r"^\.temp (\S+)$",
                    res_scale=r"^\.param res_scale=(\S+)$",
                    cap_scale=r"^\.param cap_scale=(\S+)$")
    values = {}
    for key, pattern in patterns.items():
        found = re.findall(pattern, text, re.M)
        if len(found) != 1:
            raise CrossingError(f"{path} sets {key} {len(found)} times")
        try:
            values[key] = float(found[0])
        except ValueError:
            raise CrossingError(f"{path} sets {key} to '{found[0]}'") from None
    return values


def read_run(run):
    """Figures of a run, checked against the crossing it was asked for

    A run that did not finish keeps the figures it printed before it stopped, and its reason.
    """
    ran = header_values(run.folder)
    for key, value in run.crossing.values.items():
        if not math.isclose(ran[key], value, rel_tol=1e-9):
            raise CrossingError(f"{run.label} ran at {key} {ran[key]:g}, not {value:g}")
    run.commit, run.failure, figures = wireload.collected(run.folder, CrossingError)
    run.cpu = f"{figures['cpu_s']:.0f}" if "cpu_s" in figures else ""
    return figures


def command(run):
    crossing = run.crossing
    return [str(ROOT / "benches" / f"{run.bench}.py"),
            "--corner", crossing.corner, "--run-dir", str(run.folder),
            "--temp", f"{crossing.temp:g}", "--vdd", f"{crossing.vdd:g}",
            "--res-scale", f"{crossing.res_scale:g}", "--cap-scale", f"{crossing.cap_scale:g}",
            *OPTIONS.get(run.bench, ())]


def simulate(run):
    """One bench at one crossing, in its own folder"""
    wireload.launch(run.folder, run.label, command(run))


# page

number = wireload.number


def figure_lines(results, benches, crossings):
    """(bench, figure, value at each crossing) for every figure that a run printed"""
    lines = []
    for bench in benches:
        names = []
        for crossing in crossings:
            names += [name for name in results[bench, crossing.name] if name not in names]
        for name in names:
            lines.append((bench, name, [results[bench, crossing.name].get(name)
                                        for crossing in crossings]))
    return lines


def page(runs, crossings, row_lines, figures, command_text):
    commits = sorted({run.commit for run in runs})
    if len(commits) == 1:
        made = f"The runs were made from {commits[0]}."
    else:
        made = "The runs were made from these trees:\n\n" + "\n".join(f"- {commit}"
                                                                   for commit in commits)
    text = [
        "# Corner crossings",
        "",
        "The locked corners pair slow transistors with hot, low supply and large passives, and "
        "fast transistors with cold, high supply and small passives. The specification's ranges "
        "also allow the combinations below, so each block's shortest testbench is run once at "
        "each of them, outside CI. Every figure on this page comes from the schematic netlists.",
        "",
        wireload.table(["crossing", "transistors", "vdd (V)", "temp (C)", "res_scale",
                        "cap_scale", "what it adds"],
                       [(crossing.name, crossing.corner, f"{crossing.vdd:g}",
                         f"{crossing.temp:g}", f"{crossing.res_scale:g}",
                         f"{crossing.cap_scale:g}", crossing.about)
                        for crossing in crossings]),
        "",
        "The wire load per net stays at the corner's own cwire. You can run the crossings with "
        "`make crossings`, which runs every testbench at every crossing, three runs at a time, "
        "and writes this page. The testbenches get the crossing through their --corner, --temp, "
        "--vdd, --res-scale and --cap-scale options, and each run's corner header is checked "
        "against the crossing before its figures are read. The command exits with an error when "
        "a run fails, a row is not measured or a row misses its limit, unless the configuration "
        "lists that row as out of reach.",
        "",
        f"This page is generated by `make crossings`, and was last written by `{command_text}`. "
        + made,
        "",
        "## Runs",
        "",
        wireload.table(["bench", "crossing", "run folder", "CPU (s)", "result"],
                       [(run.bench, run.crossing.name, f"`{run.folder.relative_to(ROOT)}`",
                         run.cpu, f"failed: {run.failure}" if run.failure else "finished")
                        for run in runs]),
        "",
        "## Rows",
        "",
        "A margin is the distance of the figure inside its limit, in the unit of the row, and it "
        "is negative where the limit is missed. A row kept to the typical corner, or swept over "
        "a key other than temperature, is judged only where the testbench prints its figure.",
        "",
        wireload.table(["row", "figure", "limit", "crossing", "value", "margin", "verdict"],
                       [(line["row"]["name"], f"{line['row']['bench']}.{line['row']['figure']}",
                         f"{wireload.limit_text(line['row'])} {line['row']['unit']}".strip(),
                         line["crossing"].name, number(line["value"]), number(line["margin"]),
                         line["verdict"])
                        for line in row_lines]),
        "",
    ]

    # list every failure and miss
    found = problems(runs, row_lines)
    if found:
        text += ["These runs failed or these rows were missed or not measured:", ""]
        text += [f"- {problem}" for problem in found]
    else:
        text.append("Every run finished and every row holds at every crossing.")
    text += [
        "",
        "## Figures",
        "",
        "Every figure that the testbenches print. A run that failed keeps the figures that it "
        "printed before it stopped.",
        "",
        wireload.table(["bench", "figure"] + [crossing.name for crossing in crossings],
                       [(bench, name, *[number(value) for value in values])
                        for bench, name, values in figures]),
        "",
        "## Limits of the crossings",
        "",
        "Each crossing runs once, with no mismatch seeds and the corner's own wire load. The "
        "testbenches keep some choices of their transistor corner:",
        "",
        "- the divider's speed check runs at the locked corner's DCO maximum plus 10 %",
        "- the output buffer keeps the corner's DCO codes for 4.0 GHz, so its ring runs off "
        "4.0 GHz (freq_ghz)",
        "- the injection and TDC testbenches run N = 13 and 19 at tt only",
        "",
        "The loop, model, noise and mismatch testbenches are not run at the crossings.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings")
    parser.add_argument("--crossings", nargs="+")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--prefix", default="cross")
    parser.add_argument("--tables-only", action="store_true",
                        help="write the page from the run folders of an earlier run")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 3:
        raise CrossingError(f"{args.jobs} jobs at a time; the crossings run 1 to 3")

    # plan the runs
    crossings = plan_crossings(spice.corners())
    if args.crossings:
        unknown = set(args.crossings) - {crossing.name for crossing in crossings}
        if unknown:
            raise CrossingError(f"unknown crossings {', '.join(sorted(unknown))}")
        crossings = [crossing for crossing in crossings if crossing.name in args.crossings]
    runs = [Run(bench, crossing, run_folder(args.prefix, bench, crossing))
            for bench in args.benches for crossing in crossings]
    rows = load_rows(benches=args.benches)
    log(f"{len(runs)} runs, {len(rows)} rows")

    # run the benches
    if not args.tables_only:
        wireload.run_all(runs, args.jobs, simulate)

    # judge the rows
    results = {(run.bench, run.crossing.name): read_run(run) for run in runs}
    row_lines = judge_rows(rows, results, crossings)
    command_text = " ".join(["benches/crossings.py"] + list(sys.argv[1:] if argv is None else argv))
    text = page(runs, crossings, row_lines, figure_lines(results, args.benches, crossings),
                command_text)
    print(text)
    if args.out:
        Path(args.out).write_text(text + "\n")
        log(f"wrote {args.out}")

    for problem in problems(runs, row_lines):
        log(problem)
    return 1 if problems(runs, row_lines, out_of_reach=False) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, wireload.WireloadError, spice.SimulationError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
