"""Temperature drift of the pair, outside CI: pair_drift.py RUN_FOLDER RST

RUN_FOLDER is the pair_pulling bench's folder of a `signoff sim` run at the drift corners with the
supply held (vstep=0). Each run's post.log gives both channels' frequencies over the later window.
The drift of each channel and of the difference of the two is taken against 27 C for each mismatch
sample. The sensor model has no temperature coefficient, so the sensors' own difference does not
drift and what is left is the interface's. The table replaces the section of RST that starts at its
heading, or is added at the end of it.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lazosc_measure import MeasureError  # noqa: E402

CORNERS = [("tt_m20c", -20), ("tt_27c", 27), ("tt_70c", 70)]
REFERENCE = "tt_27c"
HEADING = "Pair drift against temperature"
FIGURE = re.compile(r"^(f_[ab]_high_hz) = ([0-9.eE+-]+)$")


def read_frequencies(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"f_a_high_hz", "f_b_high_hz"}:
        raise MeasureError(f"{path} does not give both channels' frequencies")
    return found["f_a_high_hz"], found["f_b_high_hz"]


def samples(folder):
    """Folder-name tails that a run holds at the reference corner, nominal first. A tail carries the
    swept parameter (_vstep_0.0) and the sample (_sample_3) that signoff adds to the corner's name."""
    tails = []
    for name in sorted(os.listdir(folder)):
        if name == REFERENCE or name.startswith(REFERENCE + "_"):
            tails.append(name[len(REFERENCE):])
    if not tails:
        raise MeasureError(f"{folder} holds no run at {REFERENCE}")
    return sorted(tails, key=sample_number)


def sample_number(tail):
    match = re.search(r"_sample_(\d+)$", tail)
    return int(match.group(1)) if match else -1


def drift_rows(folder):
    """One row for each sample and temperature: the drifts in ppm, or the reason there is none."""
    rows = []
    for suffix in samples(folder):
        try:
            f_a0, f_b0 = read_frequencies(os.path.join(folder, REFERENCE + suffix, "post.log"))
        except MeasureError as error:
            rows.append((suffix, None, str(error)))
            continue
        for corner, temperature in CORNERS:
            try:
                f_a, f_b = read_frequencies(os.path.join(folder, corner + suffix, "post.log"))
            except MeasureError as error:
                rows.append((suffix, temperature, str(error)))
                continue
            drift_a = 1e6 * (f_a - f_a0) / f_a0
            drift_b = 1e6 * (f_b - f_b0) / f_b0
            drift_difference = 1e6 * ((f_a - f_b) - (f_a0 - f_b0)) / f_a0
            rows.append((suffix, temperature, (drift_a, drift_b, drift_difference)))
    return rows


def section(rows, command):
    lines = [HEADING, "=" * len(HEADING), "",
             f"Written by tools/pair_drift.py from ``{command}``, on the extracted amplifier, reference and",
             "squarer stages joined by the pair's schematic, so the drawn pair's own wiring is left out. Both",
             "channels run at 1.8 V with their sensors 2,000 ppm apart, and each frequency is read from xin",
             "over 72 us to 92 us after the arms are released near their final current, as the mean of the",
             "rising and falling crossing frequencies. Drifts are against 27 C of the same sample, and the",
             "sensor model has no temperature coefficient, so the difference column is the interface's own.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Sample",
             "     - Temperature (C)",
             "     - Channel a (ppm)",
             "     - Channel b (ppm)",
             "     - Difference (ppm)"]
    for suffix, temperature, value in rows:
        number = sample_number(suffix)
        name = "nominal" if number < 0 else str(number)
        lines.append(f"   * - {name}")
        lines.append(f"     - {'' if temperature is None else temperature}")
        if isinstance(value, str):
            lines += [f"     - no figure: {value}", "     -", "     -"]
        else:
            lines += [f"     - {value[0]:+.2f}", f"     - {value[1]:+.2f}", f"     - {value[2]:+.3f}"]
    return lines


def replace_section(rst, lines):
    try:
        with open(rst) as handle:
            old = handle.read().splitlines()
    except FileNotFoundError:
        old = []
    keep = old[:old.index(HEADING)] if HEADING in old else old + [""]
    with open(rst, "w") as handle:
        handle.write("\n".join(keep + lines) + "\n")


def main():
    if len(sys.argv) != 4:
        print("usage: pair_drift.py RUN_FOLDER RST COMMAND", file=sys.stderr)
        return 2
    folder, rst, command = sys.argv[1:]
    try:
        rows = drift_rows(folder)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    replace_section(rst, section(rows, command))
    for suffix, temperature, value in rows:
        print(sample_number(suffix), temperature, value)
    return 0 if all(not isinstance(value, str) for _, _, value in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
