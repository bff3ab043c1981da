"""Adds the sidewall capacitance of the res_high_po bars to a netlist extracted by Magic.

The kit's res_high_po model places only the area capacitance of a bar over field oxide, half at each
end, and Magic extracts nothing over a resistor body, so the perimeter part is missing from both. It
is added here at the kit's own perimeter value for poly over field (Magic's extraction rules), half
at each end of each bar, to the bar's body terminal.
"""

import argparse
import re
import sys

PERIMETER_F_PER_UM = 55.27e-18
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(_\d+p\d+)?$")
LENGTH = re.compile(r"\bl\s*=\s*([0-9.eE+-]+)(u?)\s*(?:\s|$)")


class NetlistError(Exception):
    pass


def bars(lines):
    """The (end, end, body, length in um) of every res_high_po instance."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words[1:] if "=" not in word and RESISTOR.match(word)), None)
        if model is None:
            continue
        position = words.index(model)
        if position != 4:
            raise NetlistError(f"a resistor without three nodes: {line.strip()}")
        match = LENGTH.search(line)
        if not match:
            raise NetlistError(f"a resistor without a length: {line.strip()}")
        length = float(match.group(1))
        if not length >= 0.5:
            raise NetlistError(f"a resistor length of {length}, which is not in um: {line.strip()}")
        found.append((words[1], words[2], words[3], length))
    return found


def with_sidewalls(text):
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1 or not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("the netlist does not hold exactly one subcircuit")
    added = []
    for number, (first, second, body, length) in enumerate(bars(lines)):
        half = 0.5 * 2 * length * PERIMETER_F_PER_UM
        added.append(f"Csw{number}a {first} {body} {half:.6g}")
        added.append(f"Csw{number}b {second} {body} {half:.6g}")
    if not added:
        raise NetlistError("the netlist holds no res_high_po bar")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            text = handle.read()
        result = with_sidewalls(text)
    except (OSError, NetlistError) as error:
        sys.exit(f"sidewall: {error}")
    with open(arguments.target, "w") as handle:
        handle.write(result)


if __name__ == "__main__":
    main()
