"""ngspice runs for the benches"""

import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ringinject.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
KIT_CELLS = "asap7/netlist/asap7sc7p5t_28_R.sp"
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
JUNCTIONS = ROOT / "spice" / "junctions.sp"


class SimulationError(RuntimeError):
    pass


def log(message):
    print(f"[{Path(sys.argv[0]).stem}] {message}", file=sys.stderr, flush=True)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "asap7").is_dir():
        raise SimulationError(f"no asap7 kit under PDK_ROOT ({root})")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


@dataclass
class Context:
    """Where a bench runs and at which corner"""

    corner: str
    process: str
    vdd: float
    temp: float
    params: dict
    run_dir: Path
    header: Path
    netlist: Path
    seed: int = 1
    under_signoff: bool = False
    extra: dict = field(default_factory=dict)

    @property
    def label(self):
        return f"{self.corner} {self.vdd:g} V {self.temp:g} C"


def context_from_env():
    env = os.environ
    params = {}
    for key in ("res_scale", "cap_scale", "cwire"):
        value = env.get(f"SIGNOFF_{key.upper()}")
        if value is None:
            raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
        params[key] = float(value)
    seed = env.get("SIGNOFF_SEED") or "1"
    return Context(
        corner=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        params=params,
        run_dir=Path(env["SIGNOFF_DIR"]),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        seed=int(seed),
        under_signoff=True,
    )


def kit_subckts(names):
    """Kit standard cells as OSDI instances (device names start with N)"""
    text = (pdk_root() / KIT_CELLS).read_text()
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
        blocks[match.group(1)] = match.group(0)
    wanted = []
    for name in names:
        if name not in blocks:
            raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
        parts = [key for key in blocks if key.startswith(f"PM_{name}%")]
        for key in parts + [name]:
            wanted.append(blocks[key])
    out = []
    for block in wanted:
        for line in block.splitlines():
            if re.match(r"^M\S+\s", line):
                line = "N" + line
                line = re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
    return "\n".join(out) + "\n"


def kit_include(ctx, names):
    """An .include of the kit cells that the context's netlist lacks, or nothing"""
    text = Path(ctx.netlist).read_text(errors="replace").lower()
    missing = [name for name in names if f".subckt {name.lower()} " not in text]
    if not missing:
        return ""
    path = ctx.run_dir / "kit_cells.spice"
    path.write_text(kit_subckts(missing))
    return f".include {path}\n"


def standalone_context(corner, temp=None, cells=(), kit_cells=(), run_dir=None, name="bench",
                       cwire=None, vdd=None, res_scale=None, cap_scale=None):
    """A context like signoff's, for runs while designing

    cwire, vdd, res_scale and cap_scale override the corner's own values, for the wire-load
    study and the crossings.
    """
    table = corners()
    if corner not in table:
        raise SimulationError(f"unknown corner {corner}")
    spec = table[corner]
    temp = spec["temp"] if temp is None else temp
    params = dict(spec["params"])
    if cwire is not None:
        if not (np.isfinite(cwire) and cwire >= 0):
            raise SimulationError(f"cwire {cwire} is not a capacitance")
        params["cwire"] = cwire
    for key, scale in (("res_scale", res_scale), ("cap_scale", cap_scale)):
        if scale is not None:
            if not (np.isfinite(scale) and scale > 0):
                raise SimulationError(f"{key} {scale} is not a positive scale")
            params[key] = scale
    if vdd is None:
        vdd = spec["vdd"]
    elif not (np.isfinite(vdd) and vdd > 0):
        raise SimulationError(f"vdd {vdd} is not a supply voltage")
    run_dir = Path(run_dir or ROOT / "build" / "runs" / f"{name}_{corner}_{temp:g}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    model = pdk_root() / "asap7/models/ngspice" / MODEL_FILES[spec["process"]]
    header = run_dir / "header.spice"
    lines = [f"* {corner} temp={temp:g}", f".include {model}", ".option seed=1",
             f".temp {temp:g}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = run_dir / "cells.spice"
    parts = [f"* cells of {name}"]
    for cell in cells:
        path = NETLISTS / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make netlists")
        parts.append(path.read_text())
    if kit_cells:
        parts.append(kit_subckts(kit_cells))
    netlist.write_text("\n".join(parts) + "\n")
    return Context(corner=corner, process=spec["process"], vdd=vdd, temp=temp,
                   params=params, run_dir=run_dir, header=header,
                   netlist=netlist)


def context(argv, cells=(), kit_cells=(), name="bench"):
    """Signoff's context when run by signoff, else one from --corner and --temp"""
    if "SIGNOFF_DIR" in os.environ:
        return context_from_env()
    import argparse

    parser = argparse.ArgumentParser(description=f"{name} bench, run while designing")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--run-dir")
    parser.add_argument("--cwire", type=float, help="wire load on each local net, in farads")
    parser.add_argument("--vdd", type=float, help="supply in volts, instead of the corner's")
    parser.add_argument("--res-scale", type=float, help="resistor scale, instead of the corner's")
    parser.add_argument("--cap-scale", type=float, help="capacitor scale, instead of the corner's")
    args, _ = parser.parse_known_args(argv)
    return standalone_context(args.corner, args.temp, cells, kit_cells, args.run_dir, name,
                              args.cwire, args.vdd, args.res_scale, args.cap_scale)


SPICEINIT = """set num_threads=1
set filetype=binary
osdi {osdi}
"""

ERROR_PATTERNS = [
    r"^\s*Error\b", r"\berror:", r"Timestep too small", r"doAnalyses:", r"simulation\(s\) aborted",
r"could not find a valid modelname", r"unknown subckt", r"Unknown model",
    r"no such vector", r"measure .* failed",
]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
TRAN_LINE = re.compile(r"^([ \t]*\.?tran)((?:[ \t]+\S+)+?)([ \t]+uic)?[ \t]*$", re.I | re.M)


def spice_number(text):
    """Value of a SPICE number such as 4p, 0.5p or 2.6e-09"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip(),
                         re.I)
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


def step_cap(deck):
    """The step cap of each tran line of a deck, in seconds (TMAX, else TSTEP)"""
    caps = []
    for match in TRAN_LINE.finditer(deck):
        values = [spice_number(word) for word in match.group(2).split()]
        if len(values) < 2:
            raise SimulationError(f"tran line without a stop time: {match.group(0).strip()}")
        caps.append(values[3] if len(values) > 3 else values[0])
    return caps


def scale_step(deck, factor):
    """The deck with the step cap of every tran line scaled by factor"""
    def scale(match):
        values = [spice_number(word) for word in match.group(2).split()]
        if len(values) < 2:
            raise SimulationError(f"tran line without a stop time: {match.group(0).strip()}")
        if len(values) > 3:
            values[3] *= factor
            values[0] = min(values[0], values[3])
        else:
            values[0] *= factor
        words = " ".join(f"{value:.6g}" for value in values)
        return f"{match.group(1)} {words}{match.group(3) or ''}"

    text, count = TRAN_LINE.subn(scale, deck)
    if count == 0:
        raise SimulationError("the deck has no tran line")
    return text


def stopped_on_step(text):
    """True when an ngspice log stopped on a too-small time step"""
    return re.search(r"Timestep too small", text) is not None


# Step caps of the reruns after a too-small time step, against the deck's own cap. Whether a run
# stops depends on its whole step history and not on the cap alone (doc/failures.md), so a
# slightly smaller cap usually runs, and costs far less than half the cap.
RERUN_CAPS = (0.8, 0.64, 0.5, 0.25)


def run(ctx, deck, stem, timeout=None, allowed=(), reruns=RERUN_CAPS):
    """Write a deck beside a .spiceinit and run ngspice on it; fail on any error in the log

    A run that stops on a too-small time step is run again from the start with every step cap
    scaled by the next factor of reruns; the deck in {stem}.sp is the one that ran last, and each
    stopped run's log is kept as {stem}_stopped{n}.log.
    """
    ctx.run_dir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7/models/osdi/bsimcmg.osdi"
    (ctx.run_dir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    path = ctx.run_dir / f"{stem}.sp"
    log_path = ctx.run_dir / f"{stem}.log"
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    original = deck
    for attempt in range(len(reruns) + 1):
        path.write_text(deck)
        with open(log_path, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=ctx.run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        text = log_path.read_text(errors="replace")
        if attempt < len(reruns) and stopped_on_step(text) and step_cap(deck):
            log_path.rename(ctx.run_dir / f"{stem}_stopped{attempt + 1}.log")
            deck = scale_step(original, reruns[attempt])
            caps = ", ".join(f"{cap * 1e12:g} ps" for cap in sorted(set(step_cap(deck))))
            log(f"{stem} stopped on a too-small time step; running it again with a step cap of {caps}")
            continue
        break
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {log_path}")
    for pattern in ERROR_PATTERNS:
        for match in re.finditer(pattern, text, re.I | re.M):
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            if not any(re.search(ok, line) for ok in allowed):
                raise SimulationError(f"ngspice reported '{line.strip()}'; see {log_path}")
    return text


def deck_head(ctx, title, includes=(), solver="klu"):
    """Title, corner header, junction geometry, leaf cells and the SPICE levels above them"""
    lines = [title, f".include {ctx.header}", f".include {JUNCTIONS}", f".include {ctx.netlist}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in includes]

    # KLU converges in about 3 iterations a point on the kit's extracted cells where the
    # default sparse solver needs 15; .noise must keep the default (solver=None)
    if solver:
        lines.append(f".options {solver}")
    return "\n".join(lines) + "\n"


FINFET_LINE = re.compile(r"^[ \t]*N\S*(?:[ \t]+\S+){4}[ \t]+[np]mos_\w+\b.*$", re.I | re.M)
FINS = re.compile(r"\bnfin=(\S+)", re.I)


def junctions(text):
    """Deck text with source and drain junctions on every FinFET that it writes by hand

    The junctions are those of the symbols: nfin times the area and perimeter a fin of
    spice/junctions.sp, which deck_head includes.
    """
    def add(match):
        line = match.group(0)
        if re.search(r"\b[ap][sd]ej=", line, re.I):
            raise SimulationError(f"junctions given twice: {line.strip()}")
        fins = FINS.search(line)
        if fins is None:
            raise SimulationError(f"FinFET without nfin: {line.strip()}")
        count = fins.group(1)
        if count.startswith("{") and count.endswith("}"):
            count = f"({count[1:-1]})"
        area = f"{{fin_junction_area*{count}}}"
        perimeter = f"{{fin_junction_perimeter*{count}}}"
        return (f"{line.rstrip()} asej={area} adej={area} psej={perimeter} pdej={perimeter}")

    return FINFET_LINE.sub(add, text)


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name"""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    count = points = None
    names = []
    complex_data = False
    in_vars = False
    try:
        for line in header:
            if line.startswith("Flags:"):
                complex_data = "complex" in line
            elif line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                in_vars = True
            elif in_vars and line.strip():
                names.append(line.split()[1].lower())
    except (ValueError, IndexError) as error:
        raise SimulationError(f"{path} has a garbled header ({error})") from None
    if count is None or points is None or len(names) != count or count < 1:
        raise SimulationError(f"{path} has a garbled header")
    width = 2 if complex_data else 1
    payload = data[marker + 8:]
    expected = count * points * width
    if len(payload) != expected * 8:
        raise SimulationError(f"{path} holds {len(payload)} bytes of data, not {expected * 8}")
    if points < 2:
        raise SimulationError(f"{path} holds no data")
    body = np.frombuffer(payload, dtype="<f8").reshape(points, count * width)
    if complex_data:
        body = body[:, 0::2] + 1j * body[:, 1::2]
    return {name: body[:, index].copy() for index, name in enumerate(names)}


def figure(name, value, digits=5):
    """Print a figure as signoff reads it"""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def finish(ctx):
    """Print the run's CPU time and mark the run folder as finished

    The CPU time is this process's and every simulator's that it waited for. The marker tells
    the make targets that the bench ran through, whatever its rows say.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    figure("cpu_s", seconds, digits=6)
    (ctx.run_dir / "finished").write_text(f"{seconds:.1f}\n")
