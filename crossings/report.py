"""Writes doc/crossings.rst from the tables that make crossings leaves in build/crossings."""

import csv
import os
import sys

RUNS = [("schematic", "Schematic"), ("extracted", "Extracted layouts")]
CORNERS = ["ss_1v7_70c", "ff_1v7_70c", "ff_1v9_m20c", "sf_1v7_m20c", "sf_1v9_70c", "fs_1v7_m20c",
           "fs_1v9_70c", "tt_rc_high", "tt_rc_low"]

HEADER = """Crossings
=========

.. This file is written by crossings/report.py from the tables of make crossings. Do not edit it.

The corners of the CI run are tt, ss_cold and ff_hot. The crossings below are the other combinations
that the specification's ranges allow, defined in crossings/lazosc.toml and run outside CI by
``make crossings``, which calls ``signoff sim crossings/lazosc.toml`` with the block benches negres,
noise, amp_loop, duty, squarer_loop, ref_enable, ref_ramp, ref_loop and channel, once with
``--schematic`` and once on the extracted netlists. Mismatch rows run their 30 samples at every
crossing. Passives are typical except where the name says otherwise. In the extracted run the
amplifier, the reference and the squarer's first stage are extracted and the squarer's buffer stage is
its schematic, which is why signoff writes "on the schematic" beside rows whose bench holds it.

The only row missed at a crossing is the project's swing margin, which is open with its recorded
attempts. Every other row, mismatch rows with their 30 samples included, is met at every crossing on
both netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v7_70c
     - ss
     - 1.7 V
     - 70 C
     - typical
   * - ff_1v7_70c
     - ff
     - 1.7 V
     - 70 C
     - typical
   * - ff_1v9_m20c
     - ff
     - 1.9 V
     - -20 C
     - typical
   * - sf_1v7_m20c
     - sf
     - 1.7 V
     - -20 C
     - typical
   * - sf_1v9_70c
     - sf
     - 1.9 V
     - 70 C
     - typical
   * - fs_1v7_m20c
     - fs
     - 1.7 V
     - -20 C
     - typical
   * - fs_1v9_70c
     - fs
     - 1.9 V
     - 70 C
     - typical
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low
"""


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if " sample " in record["where"]:
                continue
            corner, _, point = record["where"].partition(" ")
            name = f"{record['row']} {point}".strip()
            values.setdefault(name, {})[corner] = record["value"]
    return values


def read_table(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("|") and not line.startswith("|---"):
                rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 2:
        raise ValueError(f"no rows in {path}")
    return rows


def list_table(rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in rows:
        lines.append("   * - " + (row[0] or " "))
        lines += ["     - " + (cell or " ") for cell in row[1:]]
    return "\n".join(lines)


def figure(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def section(folder, title):
    values = read_values(os.path.join(folder, "values.csv"))
    table = read_table(os.path.join(folder, "table.md"))
    parts = [title, "-" * len(title), ""]
    parts.append("Figures at each crossing, without mismatch:")
    parts.append("")
    rows = [["Row"] + CORNERS]
    for name, by_corner in values.items():
        rows.append([name] + [figure(by_corner.get(corner, "")) for corner in CORNERS])
    parts.append(list_table(rows))
    parts.append("")
    parts.append("The worst of each row over all crossings and samples, as signoff printed it:")
    parts.append("")
    parts.append(list_table(table))
    parts.append("")
    return "\n".join(parts)


def main(build, output):
    text = [HEADER]
    for name, title in RUNS:
        folder = os.path.join(build, name, "spec")
        if not os.path.isfile(os.path.join(folder, "values.csv")):
            sys.exit(f"no crossing run in {folder}")
        text.append(section(folder, title))
    with open(output, "w") as handle:
        handle.write("\n".join(text))


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/crossings", "doc/crossings.rst"]))
