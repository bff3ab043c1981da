import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
DERATE_SIDES = ("early", "late")
DERATE_KINDS = ("cell", "net")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")

# OpenSTA reports an unconstrained design as a slack of 1e30 seconds
NO_PATH_NS = 1e20


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(text, corners=CORNERS):
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FigureError(f"line {number} is not 'corner setup|hold slack': {line!r}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"line {number} has no number: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FigureError(f"line {number}: {corner} {check} has no constrained path")
        if (corner, check) in slacks:
            raise FigureError(f"line {number} repeats {corner} {check}")
        slacks[(corner, check)] = slack
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold") if (corner, check) not in slacks]
    if missing:
        raise FigureError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(text, corners=CORNERS):
    slacks = corner_slacks(text, corners)
    setup = min(slacks[(corner, "setup")] for corner in corners)
    hold = min(slacks[(corner, "hold")] for corner in corners)
    return setup, hold


def route_violations(text):
    counts = []
    for line in text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = re.search(r"Number of violations = (\d+)\.?\s*$", line)
        if not match:
            raise FigureError(f"unreadable violation count: {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FigureError("the detailed router reported no violation count")
    if "DRT-0198" not in text:
        raise FigureError("the detailed router did not complete")
    return counts[-1]


def parse_derate(line):
    command, _, objects = line.partition("[")
    options = set()
    values = []
    for word in command.split()[1:]:
        if word.startswith("-"):
            options.add(word[1:])
            continue
        try:
            values.append(float(word))
        except ValueError:
            raise FigureError(f"unreadable derate: {line.strip()!r}") from None
    known = set(DERATE_SIDES) | {"cell_delay", "net_delay", "cell_check"} | set(DERATE_PATHS) | set(DERATE_EDGES)
    if len(values) != 1 or not options <= known:
        raise FigureError(f"unreadable derate: {line.strip()!r}")
    sides = [side for side in DERATE_SIDES if side in options]
    if len(sides) != 1:
        raise FigureError(f"derate is neither early nor late: {line.strip()!r}")
    if "cell_check" in options:
        targets = []
    else:
        kinds = [kind for kind in DERATE_KINDS if f"{kind}_delay" in options] or list(DERATE_KINDS)
        paths = [path for path in DERATE_PATHS if path in options] or list(DERATE_PATHS)
        edges = [edge for edge in DERATE_EDGES if edge in options] or list(DERATE_EDGES)
        targets = [(kind, path, edge) for kind in kinds for path in paths for edge in edges]
    return sides[0], targets, values[0], bool(objects.strip())


def margin(side, factor):
    return 1.0 - factor if side == "early" else factor - 1.0


def derate_percent(sdc_text):
    factors = {}
    scoped = []
    for line in sdc_text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        side, targets, factor, on_objects = parse_derate(line)
        if on_objects:
            # a derate on named cells replaces the design-wide one there, so it counts when smaller
            if targets:
                scoped.append(margin(side, factor))
            continue
        for target in targets:
            factors[(side, *target)] = factor
    margins = list(scoped)
    for side in DERATE_SIDES:
        for kind in DERATE_KINDS:
            for path in DERATE_PATHS:
                for edge in DERATE_EDGES:
                    margins.append(margin(side, factors.get((side, kind, path, edge), 1.0)))
    return round(100.0 * min(margins), 4)


def design_paths(work, platform="sky130hd", design="lazosc_counter", variant="base"):
    tail = os.path.join(platform, design, variant)
    return {
        "corners": os.path.join(work, "reports", tail, "6_corner_slack.rpt"),
        "route": os.path.join(work, "logs", tail, "5_2_route.log"),
        "sdc": os.path.join(work, "results", tail, "6_final.sdc"),
    }


def figures(work, design="lazosc_counter"):
    paths = design_paths(work, design=design)
    setup, hold = worst_slacks(read_text(paths["corners"]))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": route_violations(read_text(paths["route"])),
        "derate_pct": derate_percent(read_text(paths["sdc"])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the routed counter")
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="lazosc_counter", help="the flow's DESIGN_NICKNAME")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work, args.design)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{args.prefix}{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
