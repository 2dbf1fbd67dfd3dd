"""Estimated wire loads for undrawn cells"""

import argparse
import re
import sys

from nemtrak.kit_cells import ExtractionError, with_cells

SUPPLIES = {"vdd", "vss", "0", "gnd"}

# Leaf cells hold short local wires, the levels above them join blocks
RULES = {
    "leaf": (0.5, 0.25),
    "top": (2.0, 1.0),
}


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def element_nodes(tokens):
    name = tokens[0].lower()
    if name[0] == "x":
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                break
            positional.append(token)
        return positional[:-1]
    if name[0] in "mq":
        return tokens[1:5] if name[0] == "m" else tokens[1:4]
    if name[0] in "rcldvie":
        return tokens[1:3]
    raise ValueError(f"element {tokens[0]} has no known node count")


def estimate(lines, level):
    base_ff, per_pin_ff = RULES[level]
    output = []
    subckt = None
    counts = {}
    for line in join_continuations(lines):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            tokens = stripped.split()
            subckt = tokens[1]
            counts = {}
        elif lowered.startswith(".ends"):
            if subckt is None:
                raise ValueError(".ends without .subckt")
            for net, pins in sorted(counts.items()):
                value = base_ff + per_pin_ff * pins
                label = re.sub(r"\W", "_", net)
                output.append(f"Cwire_{label} {net} vss {value:.2f}f")
            subckt = None
        elif subckt and stripped and stripped[0] not in "*.+":
            for node in element_nodes(stripped.split()):
                key = node.lower()
                if key not in SUPPLIES:
                    counts[node] = counts.get(node, 0) + 1
        output.append(line)
    if subckt is not None:
        raise ValueError(f"subckt {subckt} has no .ends")
    return output


def main():
    parser = argparse.ArgumentParser(description="add estimated wire loads to a netlist")
    parser.add_argument("netlist")
    parser.add_argument("--level", choices=sorted(RULES), default="leaf")
    parser.add_argument("--kit", help="folder of extracted kit cells to append")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        lines = handle.readlines()
    if not any(re.match(r"\s*\.subckt", line, re.I) for line in lines):
        sys.exit(f"{args.netlist}: no .subckt found")
    text = "\n".join(estimate(lines, args.level)) + "\n"

    # Append the kit cells after the pass, because their own wiring is extracted
    if args.kit:
        try:
            text = with_cells(text, args.kit)
        except ExtractionError as error:
            sys.exit(f"{args.netlist}: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
