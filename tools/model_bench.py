"""Model bench: the model's parameters from block runs at one corner, the model in Icarus, and a short
transistor oscillation to compare with. Run by signoff as a command bench."""

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lazosc_measure as measure  # noqa: E402
import model_params as params  # noqa: E402
from channel_post import detrended_envelope  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
C0 = 2e-12
F_GUESS = 3.72e6
SUPPLY_STEP = 0.05
DRIVE_AMPLITUDES = (0.25, 0.45, 0.7)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
PATH_TOKENS = ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST", "$ROOT")


def fill_deck(text, paths, parameters):
    """A model deck with its path tokens replaced and each named parameter set. Every token must
    appear in the deck, and each parameter must be set exactly once on the deck's .param lines."""
    for token in PATH_TOKENS:
        if token not in text:
            raise RuntimeError(f"the deck does not hold {token}")
        text = text.replace(token, paths[token])
    lines = text.split("\n")
    for name, value in parameters.items():
        value = float(value)
        if not math.isfinite(value):
            raise RuntimeError(f"the value of {name} is not finite")
        setting = re.compile(rf"(?<!\w){re.escape(name)}\s*=\s*\S+", re.IGNORECASE)
        found = [(index, match) for index, line in enumerate(lines) if re.match(r"\.param\s", line, re.IGNORECASE)
                 for match in setting.finditer(line)]
        if len(found) != 1:
            raise RuntimeError(f"the deck sets {name} {len(found)} times on its .param lines, not once")
        index, match = found[0]
        lines[index] = lines[index][:match.start()] + f"{name}={value!r}" + lines[index][match.end():]
    return "\n".join(lines)


def model_deck(name, paths, parameters):
    with open(os.path.join(ROOT, "benches", f"model_{name}.sp")) as handle:
        return fill_deck(handle.read(), paths, parameters)


def run_spice(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice {name} stopped with code {result.returncode}; see {name}.log")
    return text


def small_signal(folder, paths, vdd):
    supplies = {"low": vdd - SUPPLY_STEP, "high": vdd + SUPPLY_STEP, "nom": vdd}
    parameters = {f"supply_{tag}": value for tag, value in supplies.items()}
    parameters["frequency"] = F_GUESS
    text = run_spice(folder, "small_signal", model_deck("small_signal", paths, parameters))
    omega = 2 * math.pi * F_GUESS
    networks = {}
    for tag in supplies:
        names = [f"{entry}_{part}_{tag}" for entry in ("z11", "z21", "z12", "z22") for part in ("re", "im")]
        value = params.printed_values(text, names)
        z = {entry: complex(value[f"{entry}_re_{tag}"], value[f"{entry}_im_{tag}"]) for entry in ("z11", "z12", "z21", "z22")}
        networks[tag] = params.network_admittances(z["z11"], z["z12"], z["z21"], z["z22"], omega)
    return networks


def drive_currents(network):
    """Sine currents that put roughly the wanted amplitudes on xin, from the small-signal network."""
    omega = network["omega"]
    ya, yb, gm = network["ya"], network["yb"], network["gm"]
    yf = network["yf"] + 1j * omega * C0
    y = np.array([[ya + yf, -yf], [gm - yf, yb + yf]])
    v_in = np.linalg.solve(y, np.array([1.0, -1.0]))[0]
    return [amplitude / abs(v_in) for amplitude in DRIVE_AMPLITUDES]


def large_signal(folder, paths, small):
    currents = drive_currents(small)
    parameters = {"frequency": F_GUESS, "static_capacitance": C0}
    parameters.update({f"drive_{index}": current for index, current in enumerate(currents, start=1)})
    run_spice(folder, "large_signal", model_deck("large_signal", paths, parameters))
    yf = small["yf"] + 1j * small["omega"] * C0
    points = []
    for index, current in enumerate(currents, start=1):
        data = measure.read_wrdata(os.path.join(folder, f"large_{index}.dat"), ["xin", "xout", "clk"])
        v_in = params.phasor(data["time"], data["xin"], F_GUESS)
        v_out = params.phasor(data["time"], data["xout"], F_GUESS)
        ya, gm = params.large_signal(current, v_in, v_out, small["yb"], yf)
        points.append({"current": current, "amplitude": abs(v_in), "ya": ya, "gm": gm, "data": data, "v_in": v_in})
    return points


def squarer(point, vdd):
    """Trip level and delay of the squarer from the clock that it made in one large-signal run."""
    data = point["data"]
    half = 0.5 * vdd
    start, stop = data["time"][0], data["time"][-1]
    duty = measure.duty_cycle(data["time"], data["clk"], half, start, stop) / 100.0
    trip = params.trip_level(duty, point["amplitude"])
    omega = 2 * math.pi * F_GUESS
    # the model's rising edge sits where the sine at xin passes the trip level upwards
    phase = math.asin(trip / point["amplitude"]) - math.atan2(point["v_in"].imag, point["v_in"].real)
    period = 1.0 / F_GUESS
    delays = []
    for edge in measure.crossings(data["time"], data["clk"], half, "rise"):
        sine_edge = (phase / omega) + period * math.floor((edge - phase / omega) / period)
        delays.append(edge - sine_edge)
    if not delays:
        raise measure.MeasureError("the squarer made no rising edge")
    return trip, float(np.median(delays))


def model_options(small, points, trip, delay, vdd):
    nominal, low, high = small["nom"], small["low"], small["high"]
    omega = nominal["omega"]

    def per_volt(value_low, value_high, value):
        return (value_high - value_low) / (2 * SUPPLY_STEP) / value

    values = {
        "VDD0": vdd,
        "C1": nominal["ya"].imag / omega,
        "G1": nominal["ya"].real,
        "C2": nominal["yb"].imag / omega,
        "G2": nominal["yb"].real,
        "CF": nominal["yf"].imag / omega,
        "GF": nominal["yf"].real,
        "GM_RE": nominal["gm"].real,
        "GM_IM": nominal["gm"].imag,
        "C1_PER_V": per_volt(low["ya"].imag, high["ya"].imag, nominal["ya"].imag),
        "C2_PER_V": per_volt(low["yb"].imag, high["yb"].imag, nominal["yb"].imag),
        "GM_PER_V": per_volt(abs(low["gm"]), abs(high["gm"]), abs(nominal["gm"])),
        "V_TRIP": trip,
        "T_DELAY": delay,
    }
    for index, point in enumerate(points, start=1):
        values[f"A{index}"] = point["amplitude"]
        values[f"C1_A{index}"] = point["ya"].imag / omega
        values[f"G1_A{index}"] = point["ya"].real
        values[f"GM_RE_A{index}"] = point["gm"].real
        values[f"GM_IM_A{index}"] = point["gm"].imag
    return values


def run_model(folder, values, plusargs=(), timeout=600):
    """Compile the model testbench with these parameters and run it; its output is returned."""
    binary = os.path.abspath(os.path.join(folder, "model.vvp"))
    options = [f"-Pmodel_tb.{name}={float(value)!r}" for name, value in values.items()]
    compile_command = ["iverilog", "-g2012", "-o", binary, *options,
                       os.path.join(ROOT, "rtl/lazosc_model.sv"), os.path.join(ROOT, "rtl/lazosc_counter.sv"),
                       os.path.join(ROOT, "rtl/lazosc_edge_counter.sv"),
                       os.path.join(ROOT, "benches/model_tb.sv")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    with open(os.path.join(folder, "model_compile.log"), "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    # iverilog reports a rejected parameter value as an error and still writes the program
    if compiled.returncode != 0 or "error" in (compiled.stdout + compiled.stderr).lower():
        raise RuntimeError("the model does not compile; see model_compile.log")
    with open(os.path.join(folder, "model.log"), "w") as log:
        ran = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                             timeout=timeout)
    with open(os.path.join(folder, "model.log")) as handle:
        text = handle.read()
    if ran.returncode != 0 or "model bench stopped" in text:
        raise RuntimeError("the model run failed; see model.log")
    return text


def kick_current(points, amplitude):
    """Arm current for an xin amplitude, by straight lines through the large-signal drives."""
    amplitudes = [point["amplitude"] for point in points]
    currents = [point["current"] for point in points]
    if amplitude <= amplitudes[-1]:
        return float(np.interp(amplitude, [0.0, *amplitudes], [0.0, *currents]))
    slope = (currents[-1] - currents[-2]) / (amplitudes[-1] - amplitudes[-2])
    return float(currents[-1] + slope * (amplitude - amplitudes[-1]))


def oscillation(folder, paths, kick, frequency, vdd):
    run_spice(folder, "oscillation", model_deck("oscillation", paths, {"kick": kick}))
    data = measure.read_wrdata(os.path.join(folder, "oscillation.dat"), ["xin", "clk"])
    time, xin = measure.window(data["time"], data["xin"], 0.5e-6, data["time"][-1])
    centres, envelope = detrended_envelope(time, xin, 1.0 / frequency)
    settled, final = params.settled_from(centres, envelope, 0.02, 5e-6)
    if data["time"][-1] - settled < 10e-6:
        raise measure.MeasureError("the oscillation settles within 2% less than 10 us before the end")
    f_transistor = params.two_edge_frequency(data["time"], data["clk"], 0.5 * vdd, settled, data["time"][-1])
    return f_transistor, final, settled


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    paths = {"$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
             "$ROOT": ROOT}

    small = small_signal(folder, paths, vdd)
    points = large_signal(folder, paths, small["nom"])
    trip, delay = squarer(points[1], vdd)
    values = model_options(small, points, trip, delay, vdd)
    with open(os.path.join(folder, "parameters.txt"), "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {float(value)!r}\n")
    for name, value in values.items():
        print(f"# {name} {value:.6g}")

    text = run_model(folder, values)
    print(text, end="")
    result = params.printed_values(text, ["rneg_ohm", "f_model_hz", "amplitude_v"]) if "f_model_hz" in text \
        else params.printed_values(text, ["rneg_ohm"])
    if "f_model_hz" not in result:
        print("no figure: the model does not oscillate, so there is no transistor run to compare with")
        return 0

    kick = kick_current(points, result["amplitude_v"])
    f_transistor, final, settled = oscillation(folder, paths, kick, result["f_model_hz"], vdd)
    print(f"f_transistor_hz = {f_transistor:.1f}")
    print(f"# transistor amplitude {final:.4f} V at xin, within 2% from {settled * 1e6:.2f} us")
    print(f"agreement_ppm = {abs(measure.ppm(result['f_model_hz'], f_transistor)):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
