"""Device counts of a deck"""

import os
import re
from collections import Counter
from pathlib import Path

# subcircuits whose instances are counted block by block; every other one is a block
CONTAINERS = ("heiss_dq", "heiss_dqs")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.I)


class DeviceError(RuntimeError):
    """A deck whose devices cannot be counted."""


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def kit_kind(model):
    """Kind of a kit device from its model name, or None for a bench element."""
    if "fet" in model:
        return "mos"
    if "res_xhigh_po" in model:
        return "xhigh_po"
    if "res_" in model:
        return "resistor"
    if "cap_" in model:
        return "capacitor"
    if "diode" in model:
        return "diode"
    return None


def element_kind(tokens):
    """Kind of an element that is not a subcircuit call, or None for sources and inductors."""
    letter = tokens[0][0]
    return {"m": "mos", "r": "resistor", "c": "capacitor", "d": "diode"}.get(letter)


def call_target(tokens):
    """Subcircuit or kit model that an X line calls: its last token that is not a parameter."""
    names = [token for token in tokens[1:] if "=" not in token]
    if not names:
        raise DeviceError(f"instance {tokens[0]} names no subcircuit")
    return names[-1]


def read_deck(path, skip=(), seen=None):
    """Logical lines of a deck and every file that it includes, except `skip` and the kit's own files."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise DeviceError(f"{path} is missing")
    kit = os.environ.get("PDK_ROOT")
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        included = Path(match.group(1))
        if not included.is_absolute():
            included = path.parent / included
        if included.resolve() in {Path(item).resolve() for item in skip}:
            continue
        if kit and str(included.resolve()).startswith(str(Path(kit).resolve())):
            continue
        lines += read_deck(included, skip, seen)
    return lines


def definitions(lines):
    """Subcircuit bodies by name, and the top-level lines. A later definition replaces an earlier one."""
    bodies, top = {}, []
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise DeviceError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            bodies[current] = []
        elif tokens[0] == ".ends":
            if current is None:
                raise DeviceError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            bodies[current].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise DeviceError(f"subcircuit {current} never ends")
    return bodies, top


def count_into(counts, key, cell, body, bodies, containers, depth=0):
    """Add the devices of `body` to `counts`: each block of a container under its own path, else under `key`."""
    if depth > 50:
        raise DeviceError(f"subcircuits nest too deep under {key}")
    for tokens in body:
        if tokens[0].startswith("."):
            continue
        if tokens[0].startswith("x") and call_target(tokens) in bodies:
            target = call_target(tokens)
            opened = cell in containers
            count_into(counts, f"{key}.{tokens[0][1:]}" if opened else key, target if opened else cell,
                       bodies[target], bodies, containers, depth + 1)
            continue
        kind = kit_kind(call_target(tokens)) if tokens[0].startswith("x") else element_kind(tokens)
        if tokens[0].startswith("x") and kind is None:
            raise DeviceError(f"instance {tokens[0]} calls {call_target(tokens)}, which is neither defined"
                              " nor a kit device")
        if kind:
            counts.setdefault(key, Counter())[kind] += 1


def block_counts(lines, containers=CONTAINERS):
    """Devices of each block of a deck, keyed by instance path (`dq.drv`), bench elements under `bench`.

    The count is of instances: a kit device with `m=` is one instance, which is what
    costs set-up time, memory and time per iteration.
    """
    bodies, top = definitions(lines)
    counts = {}
    count_into(counts, "bench", "top", top, bodies, ("top",) + tuple(containers))
    return {key.removeprefix("bench."): counter for key, counter in counts.items()}


def deck_counts(path, skip=()):
    return block_counts(read_deck(path, skip))


def total(counts, kind):
    return sum(counter[kind] for counter in counts.values())


def count_lines(name, counts):
    """Log lines of a deck's counts, one a block, with the deck's totals last."""
    lines = []
    for key in sorted(counts):
        counter = counts[key]
        if any(counter[kind] for kind in ("mos", "xhigh_po", "resistor")):
            lines.append(f"{name} {key}: {counter['mos']} MOS, {counter['xhigh_po']} xhigh_po,"
                         f" {counter['resistor']} other resistors")
    lines.append(f"{name} total: {total(counts, 'mos')} MOS, {total(counts, 'xhigh_po')} xhigh_po,"
                 f" {total(counts, 'resistor')} other resistors")
    return lines
