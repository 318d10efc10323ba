# Wire capacitance a row from an extracted netlist

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)F?", text, re.I)
    if not match:
        raise NetlistError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuit(path, cell):
    """Lines of one subcircuit, continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] in ([".ends"], [".ENDS"]):
            return lines
        if inside:
            lines.append(line)
    raise NetlistError(f"{path}: no complete subcircuit {cell}")


def wire_per_line(path, cell, net):
    """{line: total capacitance in F} of every port NET[n] of the cell, to anything."""
    lines = subcircuit(path, cell)
    ports = [name for name in lines[0].split()[2:] if re.fullmatch(rf"{net}\[\d+\]", name)]
    if not ports:
        raise NetlistError(f"{cell} has no port {net}[n]")
    total = defaultdict(float)
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line {line!r} is cut short")
        for node in set(words[1:3]):
            if node in ports:
                total[node] += value(words[3])
    missing = [port for port in ports if port not in total]
    if missing:
        raise NetlistError(f"no capacitor on {', '.join(missing)}")
    return dict(total)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest wire capacitance a row of a column line")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True, help="port bus name, such as RBL")
    parser.add_argument("--rows", type=int, required=True, help="cells on each line")
    args = parser.parse_args(argv)
    print(f"wirecap: {args.net} of {args.cell} in {args.netlist}", file=sys.stderr)
    try:
        lines = wire_per_line(args.netlist, args.cell, args.net)
    except (OSError, NetlistError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    worst = max(lines, key=lines.get)
    print(f"wirecap: {len(lines)} lines, worst {worst}", file=sys.stderr)
    print(f"{args.net.lower()}_wire_ff = {lines[worst] / args.rows * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
