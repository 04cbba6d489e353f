#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
EXPECTED_CASES = 40
OUTPUT_BITS = 50
TIMEOUT_S = 300

CASE_LINE = re.compile(r"CASE (\w+) (\w+) (-?\d+\.\d+) (PASS|FAIL)")
CHECK_LINE = re.compile(r"CHECK (\w+) (\w+) FAIL .+")
RESULT_LINE = re.compile(r"RESULT (\w+) failures (\d+) cal_fail_cases (\d+) cal_fail_flagged (\d+)")
COUNT_LINE = re.compile(r"CASES (\d+)")
RESET_LINE = re.compile(r"RESET_UNKNOWNS (\d+)")
QUIET_LINE = re.compile(r"(INFO|TRACE) .*|\S+: \$finish called at \d+ \(\d*\w+\)")


class BenchError(Exception):
    pass


def progress(message):
    print(message, file=sys.stderr, flush=True)


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(top, run_dir):
    """Compile a testbench with rtl/; any warning fails"""
    image = run_dir / f"{top}.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [HERE / f"{top}.sv"]
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(HERE), "-o", str(image), "-s", top]
    progress(f"compiling {top}")
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True,
                            text=True)
    messages = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or re.search(r"warning|sorry|error", messages, re.IGNORECASE):
        raise BenchError(f"iverilog failed for {top}:\n{messages}")
    return image


def run_image(image, run_dir, *arguments):
    try:
        result = subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=run_dir,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{image.name} ran over {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise BenchError(f"{image.name} {' '.join(arguments)} exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def parse_cases(text, corner):
    """Case lines, check lines and the result line of one corner's run"""
    expected = None
    cases = []
    checks = []
    result = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or QUIET_LINE.fullmatch(line):
            continue
        if match := COUNT_LINE.fullmatch(line):
            expected = int(match[1])
        elif match := CASE_LINE.fullmatch(line):
            cases.append({"name": match[1], "corner": match[2], "lock_us": float(match[3]),
                          "passed": match[4] == "PASS"})
        elif match := CHECK_LINE.fullmatch(line):
            checks.append(line)
        elif match := RESULT_LINE.fullmatch(line):
            if result is not None:
                raise BenchError(f"{corner}: a second result line at line {number}")
            result = {"corner": match[1], "failures": int(match[2]),
                      "fail_cases": int(match[3]), "flagged": int(match[4])}
        else:
            raise BenchError(f"{corner}: garbled line {number}: {line!r}")

    if result is None:
        raise BenchError(f"{corner}: no result line")
    if expected is None or len(cases) != expected:
        raise BenchError(f"{corner}: {len(cases)} case lines against {expected} announced")
    if any(case["corner"] != corner for case in cases) or result["corner"] != corner:
        raise BenchError(f"{corner}: lines from another corner")
    if result["failures"] != len(checks):
        raise BenchError(f"{corner}: {result['failures']} failures against {len(checks)} checks")
    failed = {case["name"] for case in cases if not case["passed"]}
    checked = {line.split()[1] for line in checks}
    if failed != checked:
        raise BenchError(f"{corner}: failed cases {sorted(failed)} against checks {sorted(checked)}")
    result["cases"] = cases
    result["checks"] = checks
    return result


def parse_reset(text):
    """Output bits seen X or Z after reset"""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or QUIET_LINE.fullmatch(line):
            continue
        match = RESET_LINE.fullmatch(line)
        if match is None:
            raise BenchError(f"reset test: garbled line {number}: {line!r}")
        found.append(int(match[1]))
    if len(found) != 1:
        raise BenchError(f"reset test: {len(found)} result lines")
    if found[0] > OUTPUT_BITS:
        raise BenchError(f"reset test: {found[0]} unknown bits of {OUTPUT_BITS}")
    return found[0]


def summarise(results, unknown_bits):
    """The bench's figures from every corner's result and the reset test"""
    if sorted(result["corner"] for result in results) != sorted(CORNERS):
        raise BenchError("results are missing for a corner")
    fail_cases = sum(result["fail_cases"] for result in results)
    flagged = sum(result["flagged"] for result in results)
    return {
        "failures": sum(result["failures"] for result in results),
        "cal_fail_flagged": int(fail_cases > 0 and flagged == fail_cases),
        "reset_unknowns": unknown_bits,
    }


def run_corner(image, run_dir, corner):
    params = CASES / f"logic_params_{corner}.txt"
    if not params.exists():
        raise BenchError(f"{params} is missing")
    progress(f"running the cases at {corner}")
    text = run_image(image, run_dir, f"+params={params}")
    (run_dir / f"cases_{corner}.log").write_text(text)
    return parse_cases(text, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "logic")
    args = parser.parse_args(argv)
    run_dir = Path(os.environ.get("SIGNOFF_DIR", args.run_dir)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        cases_image = compile_bench("tb_logic", run_dir)
        reset_image = compile_bench("tb_reset", run_dir)

        # Two corners at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda corner: run_corner(cases_image, run_dir, corner),
                                    CORNERS))
        for result in results:
            for case in result["cases"]:
                verdict = "pass" if case["passed"] else "FAIL"
                lock = f"{case['lock_us']:.3f} us" if case["lock_us"] >= 0 else "none"
                progress(f"{case['name']} {case['corner']} lock {lock} {verdict}")
            for line in result["checks"]:
                progress(line)

        progress("running the reset test")
        unknown_bits = parse_reset(run_image(reset_image, run_dir))
        figures = summarise(results, unknown_bits)
    except BenchError as error:
        progress(f"logic bench error: {error}")
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {seconds:.1f}")
    (run_dir / "finished").write_text(f"{seconds:.1f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
