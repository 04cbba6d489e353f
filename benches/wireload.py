"""Wire-load study"""

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ringinject import spice  # noqa: E402

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "ringinject.toml"
BENCHES = ("tdc", "injection")
CORNERS = ("tt", "ss", "ff")
SCALE = 2.0
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class WireloadError(RuntimeError):
    pass


def log(message):
    print(f"[wireload] {message}", file=sys.stderr, flush=True)


@dataclass
class Run:
    bench: str
    corner: str
    cwire: float
    folder: Path
    side: str = ""
    cpu: str = ""
    failure: str | None = None
    commit: str = ""

    @property
    def label(self):
        return f"{self.bench} {self.corner} {self.cwire * 1e15:g} fF"


# figures and rows

def parse_figures(text, source="bench output"):
    """Figures printed as 'name = number', one a line; anything else is garbled"""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise WireloadError(f"{source} line {number} is not a figure: '{line.strip()}'")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise WireloadError(f"{source} line {number} has no number: '{line.strip()}'") from None
        if not math.isfinite(value):
            raise WireloadError(f"{source} line {number} is not finite: '{line.strip()}'")
        if name in figures:
            raise WireloadError(f"{source} prints {name} twice")
        figures[name] = value
    if not figures:
        raise WireloadError(f"{source} holds no figures")
    return figures


def spec_rows(config, failure=WireloadError):
    """Every [[spec]] row of a configuration and of the files that it includes"""
    seen = set()
    rows = []
    path = Path(config)
    while path is not None:
        if path in seen:
            raise failure(f"{path} includes itself")
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise failure(f"{path} is not TOML ({error})") from None
        rows += table.get("spec", [])
        include = table.get("include")
        path = ROOT / include if include else None
    return rows


def load_rows(config=CONFIG, benches=BENCHES):
    """Rows of the configuration and its included limits whose figure one of the benches prints"""
    rows = spec_rows(config)
    wanted = []
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench not in benches:
            continue
        if "min" not in row and "max" not in row:
            raise WireloadError(f"row {row.get('name')} has no limit")

        # An 'at' sweep needs runs that this study does not make.
        if "at" in row:
            raise WireloadError(f"row {row['name']} sweeps {row['at']}, which the study cannot run")
        wanted.append(dict(name=row["name"], bench=bench, figure=figure, min=row.get("min"),
                           max=row.get("max"), unit=row.get("unit", ""),
                           corners=row.get("corners"), stretch=bool(row.get("stretch"))))
    if not wanted:
        raise WireloadError(f"no rows in {config} take figures of {', '.join(benches)}")
    return wanted


def margin(row, value, failure=WireloadError):
    """Distance of a figure inside its limits, negative when a limit is missed"""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise failure(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["min"] is not None:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def verdict(before, after):
    if before is None or after is None:
        return "not measured"
    if before >= 0 and after < 0:
        return "fails"
    if before < 0 and after < 0:
        return "missed before and after"
    if before < 0 <= after:
        return "met after only"
    if after < before:
        return "loses margin"
    return "holds"


def side_figures(results, bench, corner, side):
    figures = results.get((bench, corner, side))
    if figures is None:
        raise WireloadError(f"no {side} run of {bench} at {corner}")
    return figures


def compare_figures(results, benches, corners):
    """(bench, corner, figure, before, after) for every figure either side printed, None where
    a side did not print it"""
    lines = []
    for bench in benches:
        for corner in corners:
            before = side_figures(results, bench, corner, "before")
            after = side_figures(results, bench, corner, "after")
            names = list(before) + [name for name in after if name not in before]
            for name in names:
                lines.append((bench, corner, name, before.get(name), after.get(name)))
    return lines


def compare_rows(rows, results, corners):
    """Margin of every row at every corner it holds at, before and after, None if not measured"""
    lines = []
    for row in rows:
        for corner in corners:
            if row["corners"] is not None and corner not in row["corners"]:
                continue
            values = [side_figures(results, row["bench"], corner, side).get(row["figure"])
                      for side in ("before", "after")]
            margins = [None if value is None else margin(row, value) for value in values]
            lines.append(dict(row=row, corner=corner, values=values, margins=margins,
                              verdict=verdict(*margins)))
    return lines


def problems(runs, figure_lines, row_lines):
    """Everything that keeps the study from passing: failed runs and figures not measured"""
    found = [f"{run.label} failed: {run.failure}" for run in runs if run.failure]
    found += [f"{bench} at {corner} printed {name} on one side only"
              for bench, corner, name, before, after in figure_lines
              if before is None or after is None]
    found += [f"row {line['row']['name']} at {line['corner']} not measured"
              for line in row_lines if line["verdict"] == "not measured"]
    return found


ROWS_HEADER = ["row", "figure", "limit", "corner", "margin before", "margin after", "change",
               "verdict"]
PROVENANCE = re.compile(r"The runs were made from (.+?)\.$", re.M)


def table_number(cell, source):
    if cell == "not measured":
        return None
    try:
        value = float(cell)
    except ValueError:
        raise WireloadError(f"{source} has '{cell}' where a margin belongs") from None
    if not math.isfinite(value):
        raise WireloadError(f"{source} has a margin of {cell}")
    return value


def earlier_study(text, source="earlier page"):
    """Where an earlier page's runs came from, and its margins before and after by (row, corner)"""
    found = PROVENANCE.findall(text)
    if len(found) != 1:
        raise WireloadError(f"{source} does not say once where its runs came from")
    lines = text.splitlines()
    if "## Rows" not in lines:
        raise WireloadError(f"{source} has no Rows section")
    index = lines.index("## Rows") + 1
    while index < len(lines) and not lines[index].startswith("|"):
        index += 1
    header = []
    if index < len(lines):
        header = [cell.strip() for cell in lines[index].strip().strip("|").split("|")]
    if header != ROWS_HEADER:
        raise WireloadError(f"{source} has no rows table under Rows")

    # read every line of the table after its rule
    margins = {}
    for line in lines[index + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(ROWS_HEADER):
            raise WireloadError(f"{source} has a rows line of {len(cells)} cells: '{line}'")
        key = (cells[0], cells[3])
        if key in margins:
            raise WireloadError(f"{source} gives row {key[0]} at {key[1]} twice")
        margins[key] = (table_number(cells[4], source), table_number(cells[5], source))
    if not margins:
        raise WireloadError(f"{source} has an empty rows table")
    return found[0], margins


def earlier_section(earlier, note, row_lines):
    """The margins of this study beside those of an earlier one, row by row"""
    provenance, margins = earlier
    lines = []
    for line in row_lines:
        old = margins.get((line["row"]["name"], line["corner"]), (None, None))
        lines.append((line["row"]["name"], line["corner"], number(old[0]), number(line["margins"][0]),
                      number(old[1]), number(line["margins"][1])))
    return [
        "## Against the earlier study",
        "",
        f"The earlier study ran the same testbenches on {note}. Its runs were made from "
        f"{provenance}. Both studies are schematic runs. The margins below are those of the Rows "
        "table, at the base wire load and at the larger one, and \"not measured\" marks a row "
        "that a study did not measure.",
        "",
        table(["row", "corner", "base load, earlier", "base load, now", "larger load, earlier",
               "larger load, now"], lines),
        "",
    ]


# runs

def run_folder(prefix, bench, corner, cwire):
    label = f"{cwire * 1e15:g}f".replace(".", "p")
    return ROOT / "build" / "runs" / f"{prefix}_{bench}_{corner}_{label}"


def header_cwire(folder):
    """cwire that the run's corner header gave its decks"""
    path = folder / "header.spice"
    if not path.exists():
        raise WireloadError(f"{path} is missing")
    found = re.findall(r"^\.param cwire=(\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise WireloadError(f"{path} sets cwire {len(found)} times")
    return float(found[0])


def failure_text(folder):
    """Last error line of a bench's log"""
    path = folder / "bench.log"
    if not path.exists():
        return "no log"
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    for line in reversed(lines):
        if "Error" in line or "failed" in line:
            return line
    return lines[-1] if lines else "empty log"


def read_run(run):
    """Figures of a run, checked against the cwire it was asked for

    A run that did not finish keeps the figures it printed before it stopped, and its reason.
    """
    ran = header_cwire(run.folder)
    if not math.isclose(ran, run.cwire, rel_tol=1e-9):
        raise WireloadError(f"{run.label} ran at cwire {ran:g}")
    run.commit, run.failure, figures = collected(run.folder)
    return figures


def collected(folder, failure=WireloadError):
    """(commit stamp, reason the run stopped or None, figures) of a bench run in its folder"""
    stamp = folder / "commit.txt"
    if not stamp.exists():
        raise failure(f"{stamp} is missing")
    path = folder / "figures.txt"
    if not path.exists():
        raise failure(f"{path} is missing")
    text = path.read_text()
    if (folder / "finished").exists():
        return stamp.read_text().strip(), None, parse_figures(text, str(path))
    figures = parse_figures(text, str(path)) if text.strip() else {}
    return stamp.read_text().strip(), failure_text(folder), figures


def launch(folder, label, arguments):
    """Run a bench script with its arguments in a fresh folder, stdout kept as figures.txt"""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "commit.txt").write_text(commit_text() + "\n")

    # Drop signoff's variables, because a bench that sees them ignores its own options.
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    log(f"start {label} in {folder.relative_to(ROOT)}")
    start = time.monotonic()
    with open(folder / "figures.txt", "w") as out, open(folder / "bench.log", "w") as err:
        result = subprocess.run([sys.executable, *arguments], cwd=ROOT, env=env, stdout=out,
                                stderr=err)
    minutes = (time.monotonic() - start) / 60
    if result.returncode != 0:
        log(f"{label} exited {result.returncode} after {minutes:.1f} min")
    else:
        log(f"done {label} after {minutes:.1f} min")


def simulate(run):
    """One bench at one corner and cwire, in its own folder"""
    launch(run.folder, run.label,
           [str(ROOT / "benches" / f"{run.bench}.py"), "--corner", run.corner,
            "--run-dir", str(run.folder), "--cwire", f"{run.cwire:g}"])


def run_all(runs, jobs, action=simulate):
    """Every run, at most jobs at a time, in the order given"""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(action, runs))


# page

def commit_text():
    head = subprocess.run(["git", "-C", str(ROOT), "log", "--oneline", "-1", "--format=%h"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise WireloadError(f"git log failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain",
                              "--untracked-files=no"], capture_output=True, text=True).stdout
    files = [line[3:] for line in changed.splitlines() if line.strip()]
    text = f"commit {head.stdout.strip()}"
    if files:
        text += f" with uncommitted changes to {', '.join(files)}"
    return text


def number(value):
    return "not measured" if value is None else f"{value:.4g}"


def change(before, after):
    return "" if before is None or after is None else f"{after - before:+.4g}"


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def row_summary(line):
    row = line["row"]
    unit = f" {row['unit']}" if row["unit"] else ""
    before, after = line["margins"]
    if after is None:
        known = f" (margin {number(before)}{unit} before)" if before is not None else ""
        return f"- {row['name']} at {line['corner']}: not measured with the larger wire load{known}"
    if before is None:
        return f"- {row['name']} at {line['corner']}: not measured before, margin {number(after)}{unit} after"
    return (f"- {row['name']} at {line['corner']}: {line['verdict']}, margin {number(before)}{unit} "
            f"before and {number(after)}{unit} after")


def page(runs, figure_lines, row_lines, scale, command, earlier=None, note=""):
    base = sorted({run.cwire for run in runs if run.side == "before"})
    doubled = sorted({run.cwire for run in runs if run.side == "after"})
    text = [
        "# Wire-load study",
        "",
        "Every local net of the analog blocks carries an estimated wire load of cwire*cap_scale, "
        "and the corners set cwire. No analog block is drawn on this PDK, so the study runs the "
        f"injection and TDC testbenches again with cwire multiplied by {scale:g} and compares "
        "every figure and the margin of every row that those figures feed. The rows and their "
        "limits are read from the sign-off configuration and the specification's limits that it "
        "includes. Both sides are schematic runs of the same testbenches from the same code, so "
        "only cwire differs.",
        "",
        "You can run the study with `make wireload`. It runs both testbenches at tt, ss and ff at "
        "both wire loads, two runs at a time, and writes this page. It exits with an error when a "
        "run fails or a figure is not measured, and the page then says which. The TDC testbench "
        "takes about five CPU minutes a corner and the injection testbench a few.",
        "",
        f"This page is generated by `make wireload`, and was last written by `{command}`. The "
        f"runs were made from {' and '.join(sorted({run.commit for run in runs}))}.",
        "",
        "## Runs",
        "",
        table(["bench", "corner", "cwire (fF)", "run folder", "CPU (s)", "result"],
              [(run.bench, run.corner, f"{run.cwire * 1e15:g}", f"`{run.folder.relative_to(ROOT)}`",
                run.cpu or "", f"failed: {run.failure}" if run.failure else "finished")
               for run in runs]),
        "",
        "## Rows",
        "",
        "A margin is the distance of the figure inside its limit, in the unit of the row, and it "
        "is negative where the limit is missed.",
        "",
        table(["row", "figure", "limit", "corner", "margin before", "margin after", "change",
               "verdict"],
              [(line["row"]["name"], f"{line['row']['bench']}.{line['row']['figure']}",
                f"{limit_text(line['row'])} {line['row']['unit']}".strip(), line["corner"],
                number(line["margins"][0]), number(line["margins"][1]),
                change(*line["margins"]), line["verdict"])
               for line in row_lines]),
        "",
    ]

    # list every row that moved the wrong way
    lost = [line for line in row_lines if line["verdict"] != "holds"]
    if lost:
        text += ["These rows lose margin, miss their limit or were not measured with the larger "
                 "wire load:", ""]
        text += [row_summary(line) for line in lost]
    else:
        text.append("Every row keeps its margin with the larger wire load.")
    text.append("")
    if earlier:
        text += earlier_section(earlier, note, row_lines)
    text += [
        "## Figures",
        "",
        "Every figure that the two testbenches print, at cwire "
        f"{', '.join(f'{value * 1e15:g}' for value in base)} fF (before) and "
        f"{', '.join(f'{value * 1e15:g}' for value in doubled)} fF (after). A run that failed "
        "keeps the figures that it printed before it stopped.",
        "",
        table(["bench", "corner", "figure", "before", "after", "change"],
              [(bench, corner, name, number(before), number(after), change(before, after))
               for bench, corner, name, before, after in figure_lines]),
        "",
        "## Limits of the study",
        "",
        "The study changes the wire load alone. It runs no mismatch seeds, no crossings and no "
        "temperatures other than those of the corners. The TDC testbench reads the set-point "
        "untrimmed at d = 16 and again at the trim code that it picks, and the row takes the "
        "trimmed one. The DCO, divider, output buffer, model and loop testbenches are not run "
        "with the larger wire load.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="injection and TDC benches with doubled wire loads")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--scale", type=float, default=SCALE)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--prefix", default="wireload")
    parser.add_argument("--tables-only", action="store_true",
                        help="write the page from the run folders of an earlier study")
    parser.add_argument("--out")
    parser.add_argument("--earlier", help="an earlier page whose margins go beside these")
    parser.add_argument("--earlier-note", default="",
                        help="what the earlier study ran on, for example the circuits of a commit")
    args = parser.parse_args(argv)
    if not args.scale > 0:
        raise WireloadError(f"scale {args.scale} is not positive")
    if bool(args.earlier) != bool(args.earlier_note):
        raise WireloadError("--earlier and --earlier-note go together")
    earlier = earlier_study(Path(args.earlier).read_text(), args.earlier) if args.earlier else None

    # plan the runs from the corners' own wire loads
    table_of_corners = spice.corners()
    runs = []
    for bench in args.benches:
        for corner in args.corners:
            if corner not in table_of_corners:
                raise WireloadError(f"unknown corner {corner}")
            base = table_of_corners[corner]["params"]["cwire"]
            for side, cwire in (("before", base), ("after", base * args.scale)):
                runs.append(Run(bench, corner, cwire,
                                run_folder(args.prefix, bench, corner, cwire), side))
    rows = load_rows(benches=args.benches)
    log(f"{len(runs)} runs, {len(rows)} rows")

    # run the benches
    if not args.tables_only:
        run_all(runs, args.jobs)

    # compare figures and margins
    results = {}
    for run in runs:
        results[run.bench, run.corner, run.side] = figures = read_run(run)
        run.cpu = f"{figures['cpu_s']:.0f}" if "cpu_s" in figures else ""
    figure_lines = compare_figures(results, args.benches, args.corners)
    row_lines = compare_rows(rows, results, args.corners)
    command = shlex.join(["benches/wireload.py"] + list(sys.argv[1:] if argv is None else argv))
    text = page(runs, figure_lines, row_lines, args.scale, command, earlier, args.earlier_note)
    print(text)
    if args.out:
        Path(args.out).write_text(text)
        log(f"wrote {args.out}")

    # fail on anything not measured
    found = problems(runs, figure_lines, row_lines)
    for problem in found:
        log(problem)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WireloadError, spice.SimulationError, OSError) as error:
        log(f"failed: {error}")
        sys.exit(1)
