#!/usr/bin/env python3
"""HEISS byte logic bench"""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases"
RESET_BENCH = TESTS / "heiss_logic_reset_tb.sv"
TOP = "heiss_logic"
CORNERS = ("typical", "slow", "fast")

# the runner hands this path to the simulator's Python
sys.path[:0] = [str(ROOT), str(TESTS)]


class BenchError(RuntimeError):
    """The bench could not run or read its results."""


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def check_inputs():
    needed = [ROOT / "model" / "link.py", RESET_BENCH] + [CASES / f"model_{corner}.json" for corner in CORNERS]
    missing = [str(path.relative_to(ROOT)) for path in needed if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"{RTL} holds no {TOP}.sv")
    return files


def environment(work):
    # Keep every tool's cache and home inside the work folder, so the bench runs with an empty HOME.
    env = dict(os.environ)
    env["HOME"] = env.get("HOME") or str(work)
    env.setdefault("XDG_CACHE_HOME", str(work / "cache"))
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    env["HEISS_CASES"] = str(CASES)
    return env


def run_cases(work, env):
    """Build the top in Icarus and run the cocotb cases, returning (tests, failing names)."""
    from cocotb_tools.runner import get_runner

    build = work / "sim_build"
    results = work / "results.xml"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        log(f"building {TOP} from {len(sources())} files")
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=work / "build.log")
        log("running the cocotb cases (their log is in cases.log)")
        runner.test(test_module="logic_cases", hdl_toplevel=TOP, build_dir=build, test_dir=work,
                    results_xml=str(results), extra_env=env, seed=1, log_file=work / "cases.log")
    except RuntimeError as error:
        raise BenchError(f"Icarus stopped: {error}") from None
    return read_results(results)


def read_results(path):
    if not path.is_file():
        raise BenchError(f"cocotb wrote no {path.name}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} cannot be read: {error}") from None
    cases = list(tree.iter("testcase"))
    if not cases:
        raise BenchError(f"{path} lists no test")
    failing = [case.get("name") for case in cases
               if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), failing


def run_reset(work, env):
    """Run the reset testbench and return its unknown_outputs count."""
    if not RESET_BENCH.is_file():
        raise BenchError(f"{RESET_BENCH.relative_to(ROOT)} is missing")
    image = work / "reset_tb.vvp"
    log("running the reset testbench")
    command = ["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH)] + [str(path) for path in sources()]
    compiled = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset testbench:\n{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work, env=env, capture_output=True, text=True)
    (work / "reset.log").write_text(simulated.stdout + simulated.stderr)
    found = re.findall(r"unknown_outputs\s*=\s*(\d+)", simulated.stdout)
    if simulated.returncode != 0 or not found:
        raise BenchError("the reset testbench printed no unknown_outputs count")
    return int(found[-1])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()
    work = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = environment(work)

    try:
        check_inputs()
        tests, failing = run_cases(work, env)
        unknown = run_reset(work, env)
    except BenchError as error:
        log(f"error: {error}")
        return 2

    # the reset testbench counts as one test
    tests += 1
    if unknown:
        failing.append("reset")
    for name in failing:
        print(f"failed: {name}", file=sys.stderr)
    print(f"failures = {len(failing)}")
    print(f"tests = {tests}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
