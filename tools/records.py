"""Long records on the real-number model, outside CI: records.py RUN_FOLDER OUT_FOLDER RST

RUN_FOLDER is the model bench's run folder of one corner, which holds parameters.txt. The model is
run with those parameters through a sweep of Lm and a supply step, the counts go to OUT_FOLDER as
CSV, and the tables to RST."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lazosc_measure import MeasureError  # noqa: E402
from model_bench import run_model  # noqa: E402
from pair_drift import HEADING as DRIFT_HEADING  # noqa: E402

LM_LINE = re.compile(r"^lm_sweep (-?\d+\.\d) (\d+)$")
SUPPLY_LINE = re.compile(r"^supply_step (\d+) (\d\.\d\d) (\d+)$")


def read_parameters(path):
    values = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[A-Z][A-Z0-9_]*", fields[0]):
            raise MeasureError(f"{path}: cannot read the line {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError as error:
            raise MeasureError(f"{path}: {fields[1]!r} is not a number") from error
    if "VDD0" not in values:
        raise MeasureError(f"{path} holds no VDD0")
    return values


def parse_records(text):
    """Lm sweep as (percent, count) and supply step as (gate, vdd, count), in the order printed."""
    sweep, supply = [], []
    for line in text.splitlines():
        if line.startswith("lm_sweep"):
            match = LM_LINE.match(line)
            if not match:
                raise MeasureError(f"cannot read {line!r}")
            sweep.append((float(match.group(1)), int(match.group(2))))
        elif line.startswith("supply_step"):
            match = SUPPLY_LINE.match(line)
            if not match:
                raise MeasureError(f"cannot read {line!r}")
            supply.append((int(match.group(1)), float(match.group(2)), int(match.group(3))))
    if len(sweep) < 3 or len(supply) < 2:
        raise MeasureError("the model printed too few records")
    if any(count <= 0 for _, count in sweep) or any(count <= 0 for *_, count in supply):
        raise MeasureError("a record holds no count")
    return sweep, supply


def write_outputs(sweep, supply, folder, rst, source):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "lm_sweep.csv"), "w") as handle:
        handle.write("lm_pct,count_10ms\n")
        handle.writelines(f"{percent},{count}\n" for percent, count in sweep)
    with open(os.path.join(folder, "supply_step.csv"), "w") as handle:
        handle.write("gate,vdd,count_10ms\n")
        handle.writelines(f"{gate},{vdd},{count}\n" for gate, vdd, count in supply)

    nominal = dict(sweep)[0.0]
    lines = [
        "Model records",
        "=============",
        "",
        "Written by tools/records.py (`make records`) from the real-number model with the parameters that",
        f"the model bench measured in {source},",
        "on the extracted amplifier, reference and first squarer stage (lazosc_sqbuf as schematic). Each",
        "count is the counter's own result over a 10 ms gate, read through the serial port.",
        "",
        "Count against Lm",
        "----------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Lm change (%)",
        "     - Count over 10 ms",
        "     - Shift (%)",
    ]
    for percent, count in sweep:
        lines += [f"   * - {percent:+.1f}", f"     - {count}", f"     - {100.0 * (count - nominal) / nominal:+.4f}"]
    lines += [
        "",
        "Count through a supply step",
        "---------------------------",
        "",
        "The supply steps from 1.7 V to 1.9 V halfway through the fourth gate. The model holds the supply",
        "dependence of the small-signal network only, so the step moves the count less than the pulling",
        "bench moves the transistors' frequency.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Gate",
        "     - Supply at the end of the gate (V)",
        "     - Count over 10 ms",
    ]
    for gate, vdd, count in supply:
        lines += [f"   * - {gate}", f"     - {vdd:.2f}", f"     - {count}"]
    # the pair drift record shares the file and is written by its own script
    try:
        with open(rst) as handle:
            old = handle.read().splitlines()
    except FileNotFoundError:
        old = []
    if DRIFT_HEADING in old:
        lines += [""] + old[old.index(DRIFT_HEADING):]
    with open(rst, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 4:
        print(__doc__)
        return 2
    run_folder, out_folder, rst = sys.argv[1:]
    parameters = read_parameters(os.path.join(run_folder, "parameters.txt"))
    os.makedirs(out_folder, exist_ok=True)
    sweep, supply = parse_records(run_model(out_folder, parameters, plusargs=["+records"], timeout=1200))
    corner = os.path.basename(os.path.normpath(run_folder))
    source = f"`signoff sim signoff/lazosc.toml model --corner {corner}`"
    write_outputs(sweep, supply, out_folder, rst, source)
    for percent, count in sweep:
        print(f"lm {percent:+.1f}% count {count}")
    for gate, vdd, count in supply:
        print(f"gate {gate} vdd {vdd:.2f} count {count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"records failed: {error}")
        sys.exit(1)
