import argparse
import collections
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)f?", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_caps(path):
    pairs = collections.defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            a, b = sorted(fields[1:3])
            pairs[(a, b)] += value(fields[3])
    return pairs


def total(pairs, net):
    return sum(c for (a, b), c in pairs.items() if net in (a, b))


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance between nets of an extracted netlist, in fF")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("A", "B"))
    parser.add_argument("--node", action="append", default=[])
    args = parser.parse_args()
    pairs = read_caps(args.netlist)
    for a, b in args.pair:
        print(f"{a:>16} {b:<16} {1e15 * pairs.get(tuple(sorted((a, b))), 0.0):8.2f} fF")
    for net in args.node:
        print(f"{net:>16} {'total':<16} {1e15 * total(pairs, net):8.2f} fF")
    print(f"{'all wiring':>33} {1e15 * sum(pairs.values()):8.2f} fF")


if __name__ == "__main__":
    sys.exit(main())
