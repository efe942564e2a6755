"""ngspice runs and raw files."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run that failed or left an unreadable result."""


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. points"])
        width = int(fields["no. variables"])
    except (KeyError, ValueError) as exc:
        raise SpiceError(f"{path} has no point or variable count") from exc
    if width != len(names):
        raise SpiceError(f"{path} lists {len(names)} of {width} variables")
    complex_data = "complex" in fields.get("flags", "")
    dtype = np.complex128 if complex_data else np.float64
    body = np.frombuffer(data, dtype=dtype, offset=marker + len(b"Binary:\n"))
    if body.size < count * width:
        raise SpiceError(f"{path} is cut short: {body.size} of {count * width} values")
    table = body[:count * width].reshape(count, width)
    return {name: table[:, k] for k, name in enumerate(names)}


def run(deck, folder, log_name=None, measures_may_fail=False, usage=None):
    """Run ngspice in batch on `deck` inside `folder`; return its output.

    A non-zero exit or an error line raises, so a failed run is never read as a
    result. A search whose measures may miss passes `measures_may_fail` and must
    check every figure that it reads. A dict passed as `usage` receives the run's
    CPU seconds and peak memory in MB.
    """
    folder = Path(folder)
    deck = Path(deck)
    log = folder / (log_name or deck.with_suffix(".log").name)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # wait on this child alone, so its own rusage is read even when others run beside it
    # Keep stderr in a file of its own: ngspice buffers stdout, so its unbuffered notes
    # would otherwise land in the middle of a printed figure.
    errors = log.with_suffix(".err")
    with open(log, "w") as output_file, open(errors, "w") as error_file:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=folder, env=env,
                                   stdout=output_file, stderr=error_file)
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
        usage["peak_mb"] = resources.ru_maxrss / 1024
    output = log.read_text(errors="replace") + errors.read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"ngspice exited {process.returncode} on {deck.name}, see {log}")
    for line in output.splitlines():
        low = line.lower()
        if measures_may_fail and (low.startswith("error: measure") or (low.strip().startswith("meas") and low.endswith("failed!"))):
            continue
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low:
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck.name}, see {log}")
    return output


def figures(output):
    """`name = number` lines of an ngspice output, as floats."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
