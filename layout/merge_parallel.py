# Parallel device merge of an extracted netlist

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$")
PASSED = re.compile(r"sky130_fd_pr__res_\w+$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# meg is tried before g and m, whose letters it contains
SUFFIX = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
AREAS = ("ad", "as", "pd", "ps")


class ParseError(ValueError):
    pass


def number(text, where):
    text = text.lower()
    scale = 1.0
    for suffix, value in SUFFIX.items():
        if text.endswith(suffix) and NUMBER.match(text[:-len(suffix)]):
            scale = value
            text = text[:-len(suffix)]
            break
    if not NUMBER.match(text):
        raise ParseError(f"{where}: '{text}' is not a number")
    return float(text) * scale


def fmt(value):
    return f"{value:.9g}"


def split_instance(words, where):
    nodes, params = [], OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise ParseError(f"{where}: broken parameter '{word}'")
            params[key.lower()] = value
        elif params:
            raise ParseError(f"{where}: node '{word}' after the parameters")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise ParseError(f"{where}: no model on the instance")
    return nodes[:-1], nodes[-1], params


# Logical lines, with continuations joined
def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ParseError(f"line {line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def merge(text, form="m"):
    head, tail = [], []
    body = None
    mos, mim, wires, others = OrderedDict(), OrderedDict(), OrderedDict(), []
    counts = {"mos_in": 0, "mos_out": 0, "mim_in": 0, "mim_out": 0, "c_in": 0, "c_out": 0}

    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        if not line or line.startswith("*"):
            (head if body is None else tail if body else others).append(line)
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            if body is not None:
                raise ParseError(f"{where}: a second .subckt, the netlist must be flat")
            head.append(line)
            body = False
            continue
        if lower.startswith(".ends"):
            if body is not False:
                raise ParseError(f"{where}: .ends without .subckt")
            tail.append(line)
            body = True
            continue
        if body is not False:
            raise ParseError(f"{where}: '{line}' outside the subcircuit")
        if lower.startswith(".end"):
            raise ParseError(f"{where}: .end inside the subcircuit")
        words = line.split()
        kind = words[0][0].upper()

        if kind == "C":
            if len(words) != 4:
                raise ParseError(f"{where}: capacitor '{line}' is not NAME A B VALUE")
            pair = tuple(sorted(words[1:3]))
            value = number(words[3], where)
            counts["c_in"] += 1
            if pair in wires:
                wires[pair][1] += value
            else:
                wires[pair] = [words[0], value]
            continue

        if kind != "X":
            raise ParseError(f"{where}: cannot parse '{line}'")
        nodes, model, params = split_instance(words, where)
        if "m" in params or "mult" in params or "nf" in params:
            raise ParseError(f"{where}: instance already multiplied, '{line}'")

        if MOS.match(model):
            if len(nodes) != 4:
                raise ParseError(f"{where}: MOS with {len(nodes)} terminals")
            drain, gate, source, bulk = nodes
            values = {key: number(params.get(key, "0"), where) for key in AREAS}
            # Put the lower-named diffusion first, so fingers that alternate drain and source meet
            if source < drain:
                drain, source = source, drain
                values = {"ad": values["as"], "as": values["ad"], "pd": values["ps"], "ps": values["pd"]}
            rest = tuple((key, params[key]) for key in params if key not in AREAS)
            for key in ("w", "l"):
                if key not in params:
                    raise ParseError(f"{where}: MOS without {key}")
            key = (model, drain, gate, source, bulk, rest)
            counts["mos_in"] += 1
            if key in mos:
                group = mos[key]
                group["count"] += 1
                for name in AREAS:
                    group[name] += values[name]
            else:
                mos[key] = {"name": words[0], "count": 1, **values}
            continue

        if MIM.match(model):
            if len(nodes) != 2:
                raise ParseError(f"{where}: MIM with {len(nodes)} plates")
            # The top plate stays first, so plates are never swapped
            key = (model, nodes[0], nodes[1], tuple(params.items()))
            counts["mim_in"] += 1
            if key in mim:
                mim[key]["count"] += 1
            else:
                mim[key] = {"name": words[0], "count": 1}
            continue

        # Resistor wrappers drop m in ngspice, so they pass unmerged
        if PASSED.match(model):
            others.append(line)
            continue
        raise ParseError(f"{where}: unknown device '{model}'")

    if body is not True:
        raise ParseError("no complete .subckt in the netlist")

    out = list(head)
    out.insert(1 if out and out[0].startswith("*") else 0, "* parallel devices merged by layout/merge_parallel.py")

    # MOS, k fingers or units as one instance of k
    for (model, drain, gate, source, bulk, rest), group in mos.items():
        count = group["count"]
        words = [group["name"], drain, gate, source, bulk, model]
        if form == "nf" and count > 1:
            width = number(dict(rest)["w"], group["name"])
            words += [f"{key}={fmt(width * count) if key == 'w' else value}" for key, value in rest]
            words += [f"{key}={fmt(group[key])}" for key in AREAS] + [f"nf={count}"]
        else:
            words += [f"{key}={value}" for key, value in rest]
            words += [f"{key}={fmt(group[key] / count)}" for key in AREAS]
            if count > 1:
                words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    counts["mos_out"] = len(mos)

    # MIM units with the same plates
    for (model, top, bottom, params), group in mim.items():
        count = group["count"]
        words = [group["name"], top, bottom, model] + [f"{key}={value}" for key, value in params]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        out.append(" ".join(words))
    counts["mim_out"] = len(mim)

    out += others

    # Wire capacitors, summed per pair of nets
    for (first, second), (name, value) in wires.items():
        out.append(f"{name} {first} {second} {value:.9g}")
    counts["c_out"] = len(wires)

    out += tail
    return "\n".join(out) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="merge parallel devices of a flat extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--form", choices=("m", "nf"), default="m",
                        help="MOS groups as m units of one finger (default) or as one device of nf fingers")
    args = parser.parse_args()

    try:
        text, counts = merge(args.source.read_text(), args.form)
    except ParseError as error:
        sys.exit(f"{args.source}: {error}")

    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"{args.source} -> {args.target}: MOS {counts['mos_in']} -> {counts['mos_out']}, "
          f"MIM {counts['mim_in']} -> {counts['mim_out']}, wire C {counts['c_in']} -> {counts['c_out']}")


if __name__ == "__main__":
    main()
