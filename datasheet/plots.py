"""Datasheet curves from the run folders of signoff sim and from the model's Lm sweep."""

import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter, NullFormatter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import lazosc_measure as measure  # noqa: E402
from channel_post import COLUMNS, channel_figures, detrended_envelope  # noqa: E402

CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SPEC_NEG_RESISTANCE = 1500.0
SENSOR_RM = 500.0
DUTY_LIMITS = (45.0, 55.0)
STARTUP_LIMIT_US = 150.0
CHANNEL_GATE = 10e-6
LM_HEADER = ["lm_pct", "count_10ms"]


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def run_folder(out, bench, name):
    folder = os.path.join(out, "spec", bench, name)
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}; run signoff sim with --out {out}")
    return folder


def printed_figure(folder, log, name):
    text = read_text(os.path.join(folder, log))
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{folder}/{log} prints {name} {len(values)} times, once expected")
    return number(values[0], f"{folder}/{log}")


def supply_voltage(folder):
    text = read_text(os.path.join(folder, "run.sp"))
    found = re.search(r"^\.param vdd=(\S+)", text, re.MULTILINE)
    if not found:
        raise PlotError(f"{folder}/run.sp sets no vdd")
    return number(found.group(1), f"{folder}/run.sp")


def netlists(folder):
    """Cells of the IP in a run, each marked extracted or schematic, as the run's cells.spice declares them."""
    text = read_text(os.path.join(folder, "cells.spice"))
    extracted = set(re.findall(r"^\*\s*(\S+), extracted\b", text, re.MULTILINE))
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not any(cell.startswith("lazosc_") for cell in cells):
        raise PlotError(f"{folder}/cells.spice defines no cell")
    return tuple(sorted((cell, cell in extracted) for cell in cells if cell.startswith("lazosc_")))


def source_caption(bench, corners, runs):
    """One line naming the bench, its corners and the netlist of each cell; every run must agree."""
    kinds = {netlists(folder) for folder in runs}
    if len(kinds) != 1:
        raise PlotError(f"the runs of {bench} do not share one set of netlists")
    cells = kinds.pop()
    parts = [f"signoff sim, bench {bench}, corners {', '.join(corners)}"]
    extracted = [cell for cell, flag in cells if flag]
    schematic = [cell for cell, flag in cells if not flag]
    if extracted:
        parts.append("extracted " + ", ".join(extracted))
    if schematic:
        parts.append("schematic " + ", ".join(schematic))
    return "; ".join(parts)


def load_negres(out, corners):
    curves, runs = {}, []
    for corner in corners:
        folder = run_folder(out, "negres_sweep", corner)
        runs.append(folder)
        path = os.path.join(folder, "negres_sweep.dat")
        lines = read_text(path).split("\n")
        if lines[0].split() != ["frequency", "rneg"]:
            raise PlotError(f"{path} does not start with the columns frequency and rneg")
        rows = [line.split() for line in lines[1:] if line.strip()]
        if any(len(row) != 2 for row in rows):
            raise PlotError(f"{path} has a row without two columns")
        table = np.array([[number(text, path) for text in row] for row in rows])
        if table.shape[0] < 10 or np.any(np.diff(table[:, 0]) <= 0):
            raise PlotError(f"{path} has no increasing frequency sweep")
        if table[0, 0] > 3.0e6 or table[-1, 0] < 4.4e6:
            raise PlotError(f"{path} does not cover 3.0 MHz to 4.4 MHz")
        curves[corner] = (table[:, 0], table[:, 1], printed_figure(folder, "run.log", "rneg_ohm"))
    return curves, source_caption("negres_sweep", corners, runs)


def load_duty(out, corners):
    bench = os.path.join(out, "spec", "duty")
    if not os.path.isdir(bench):
        raise PlotError(f"no run folder {bench}; run signoff sim with --out {out}")
    curves, runs = {}, []
    for corner in corners:
        pattern = re.compile(rf"^{re.escape(corner)}_vin_peak_(\S+)$")
        points = []
        for name in sorted(os.listdir(bench)):
            found = pattern.match(name)
            if found:
                folder = os.path.join(bench, name)
                runs.append(folder)
                amplitude = number(found.group(1), folder)
                points.append((amplitude, printed_figure(folder, "run.log", "duty_pct")))
        if len(points) < 2:
            raise PlotError(f"{bench} holds fewer than two amplitudes at {corner}; run with --at vin_peak=...")
        curves[corner] = np.array(sorted(points))
    amplitudes = {tuple(curve[:, 0]) for curve in curves.values()}
    if len(amplitudes) != 1:
        raise PlotError(f"the corners in {bench} were not run at the same amplitudes")
    return curves, source_caption("duty", corners, runs)


def load_startup(out, corners):
    curves, runs = {}, []
    for corner in corners:
        folder = run_folder(out, "channel", corner)
        runs.append(folder)
        path = os.path.join(folder, "channel.dat")
        if not os.path.isfile(path):
            raise PlotError(f"no waveform file {path}")
        try:
            vdd = supply_voltage(folder)
            data = measure.read_wrdata(path, COLUMNS)
            figures = channel_figures(data, vdd, CHANNEL_GATE)
            time = data["time"]
            half = 0.5 * vdd
            enable = measure.crossings(time, data["en"], half, "rise")[0]
            gate_start = measure.crossings(time, data["busy"], half, "rise")[0]
            centres, amplitude = detrended_envelope(
                *measure.window(time, data["xin"], enable, gate_start), 1.0 / figures["f_osc_hz"])
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        curves[corner] = (centres - enable, amplitude, figures["startup_us"], figures["amplitude_v"])
    return curves, source_caption("channel", corners, runs)


def load_lm_sweep(path):
    if not os.path.isfile(path):
        raise PlotError(f"no Lm sweep at {path}; the model bench writes it")
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or [cell.strip() for cell in rows[0]] != LM_HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(LM_HEADER)}")
    points = []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != 2:
            raise PlotError(f"{path} line {line} does not hold two values")
        points.append([number(cell, f"{path} line {line}") for cell in row])
    if len(points) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    table = np.array(sorted(points))
    if np.any(np.diff(table[:, 0]) == 0):
        raise PlotError(f"{path} gives one Lm change twice")
    return table, ("real-number model, make records: parameters from signoff sim model --corner tt on the "
                   f"extracted lazosc_amp, lazosc_ref, lazosc_sqin and schematic lazosc_sqbuf; {path}")


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    fig.subplots_adjust(left=0.13, right=0.97, top=0.91, bottom=0.2)
    axes.grid(True, color="0.88", linewidth=0.6)
    return fig, axes


def finish(fig, axes, title, caption, path):
    axes.set_title(title, fontsize=11)
    fig.text(0.01, 0.015, caption, fontsize=7, color="0.35", wrap=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")


def plot_negres(curves, caption, path):
    fig, axes = figure()
    top = 0.0
    for corner, (frequency, rneg, at_3m6) in curves.items():
        axes.plot(frequency / 1e6, rneg, color=CORNER_COLOURS.get(corner),
                  label=f"{corner}, {at_3m6:.0f} \u03a9 at 3.6 MHz")
        top = max(top, float(rneg.max()))
    axes.axhline(SPEC_NEG_RESISTANCE, color="tab:orange", linestyle="--", linewidth=1)
    axes.text(3.02, SPEC_NEG_RESISTANCE - 40, "specification at 3.6 MHz, 1.5 k\u03a9 or more",
              color="tab:orange", fontsize=8, va="top")
    axes.axhline(SENSOR_RM, color="tab:green", linestyle=":", linewidth=1.2)
    axes.text(3.02, SENSOR_RM + 40, "sensor Rm, 500 \u03a9", color="tab:green", fontsize=8, va="bottom")
    axes.axvline(3.6, color="0.6", linewidth=0.8)
    axes.set_xlim(3.0, 4.4)
    axes.set_ylim(0, 1.15 * top)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Negative resistance (\u03a9)")
    axes.legend(fontsize=8, loc="upper right")
    finish(fig, axes, "Sustaining amplifier negative resistance", caption, path)


def plot_duty(curves, caption, path):
    fig, axes = figure()
    for corner, points in curves.items():
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=4, color=CORNER_COLOURS.get(corner),
                  label=corner)
    for limit in DUTY_LIMITS:
        axes.axhline(limit, color="tab:orange", linestyle="--", linewidth=1)
    axes.plot([], [], color="tab:orange", linestyle="--", linewidth=1, label="limits, 45% and 55%")
    axes.set_xscale("log")
    ticks = [0.05, 0.1, 0.2, 0.4, 0.8]
    axes.set_xticks(ticks)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_ylim(42, 58)
    axes.set_xlabel("Input amplitude at 3.6 MHz (V peak)")
    axes.set_ylabel("Duty cycle at clk (%)")
    axes.legend(fontsize=8, loc="upper center", ncol=4)
    finish(fig, axes, "Squarer output duty cycle against input amplitude", caption, path)


def plot_startup(curves, caption, path):
    fig, axes = figure()
    top = 0.0
    for corner, (time, amplitude, startup_us, final) in curves.items():
        axes.plot(time * 1e6, amplitude, color=CORNER_COLOURS.get(corner), linewidth=1.2,
                  label=f"{corner}, {final:.2f} V, 90% at {startup_us:.0f} \u00b5s")
        top = max(top, float(amplitude.max()))
    axes.axvline(STARTUP_LIMIT_US, color="tab:orange", linestyle="--", linewidth=1)
    axes.text(STARTUP_LIMIT_US + 2, 0.02 * top, "limit\n150 \u00b5s", color="tab:orange", fontsize=8,
              va="bottom")
    axes.set_xlim(0, None)
    axes.set_ylim(0, 1.12 * top)
    axes.set_xlabel("Time after en (\u00b5s)")
    axes.set_ylabel("Amplitude at xin (V peak)")
    axes.legend(fontsize=8, loc="lower right", bbox_to_anchor=(0.86, 0.02))
    finish(fig, axes, "Oscillation start-up at xin", caption, path)


def plot_lm_sweep(table, caption, path):
    fig, axes = figure()
    axes.plot(table[:, 0], table[:, 1], marker="o", markersize=4, color="black")
    axes.set_xlabel("Change of the sensor's Lm (%)")
    axes.set_ylabel("Count over a 10 ms gate (counts)")
    axes.ticklabel_format(axis="y", useOffset=False, style="plain")
    fig.subplots_adjust(left=0.15)
    finish(fig, axes, "Count against the sensor's motional inductance", caption, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--negres", metavar="OUT", help="--out folder of signoff sim negres_sweep")
    parser.add_argument("--duty", metavar="OUT", help="--out folder of signoff sim duty --at vin_peak=...")
    parser.add_argument("--startup", metavar="OUT", help="--out folder of signoff sim channel")
    parser.add_argument("--lm-sweep", metavar="CSV", help="the model's Lm sweep, lm_pct,count_10ms")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--to", default=os.path.join(ROOT, "doc", "datasheet"), help="folder of the PNGs")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    if not (args.negres or args.duty or args.startup or args.lm_sweep):
        parser.error("name at least one of --negres, --duty, --startup and --lm-sweep")

    # every input is read and checked before any picture is written
    jobs = []
    try:
        if args.negres:
            jobs.append((plot_negres, *load_negres(args.negres, corners), "negres_sweep.png"))
        if args.duty:
            jobs.append((plot_duty, *load_duty(args.duty, corners), "duty_amplitude.png"))
        if args.startup:
            jobs.append((plot_startup, *load_startup(args.startup, corners), "startup_envelope.png"))
        if args.lm_sweep:
            jobs.append((plot_lm_sweep, *load_lm_sweep(args.lm_sweep), "count_lm.png"))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.to, exist_ok=True)
    for plot, data, caption, name in jobs:
        plot(data, caption, os.path.join(args.to, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
