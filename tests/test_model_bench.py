import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_bench  # noqa: E402

PATHS = {"$SIGNOFF_HEADER": "/run/header.spice", "$SIGNOFF_NETLIST": "/run/cells.spice", "$ROOT": "/project"}

DECK = """model bench: test deck
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model_network.spice
.param drive=0
.param drive_1=10u drive_2=20u
.csparam drive_1={drive_1}
binj xout xin i = {drive * sin(2 * pi * 3.72meg * time)}
.control
foreach index 1 2
  alterparam drive = {drive_$index}
end
.endc
.end
"""


def test_fill_deck_sets_paths_and_each_named_parameter():
    # a value of seventeen digits goes in whole, because ngspice would round a $& substitution to six
    drive = 2e-5 / 3
    filled = model_bench.fill_deck(DECK, PATHS, {"drive_1": drive, "drive_2": 3e-5})
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in filled
    assert ".include /project/benches/model_network.spice" in filled
    assert f".param drive_1={drive!r} drive_2=3e-05\n" in filled
    assert len(repr(drive)) > 15
    # the drive itself, the .csparam line and the control lines are left alone
    assert ".param drive=0\n" in filled
    assert ".csparam drive_1={drive_1}" in filled
    assert "alterparam drive = {drive_$index}" in filled


def test_fill_deck_tells_a_parameter_from_a_longer_name():
    filled = model_bench.fill_deck(DECK, PATHS, {"drive": 5e-6})
    assert ".param drive=5e-06\n.param drive_1=10u drive_2=20u\n" in filled


def test_fill_deck_rejects_a_missing_or_repeated_parameter():
    with pytest.raises(RuntimeError, match="0 times"):
        model_bench.fill_deck(DECK, PATHS, {"kick": 1e-6})
    with pytest.raises(RuntimeError, match="2 times"):
        model_bench.fill_deck(DECK + ".param drive_2=1u\n", PATHS, {"drive_2": 1e-6})
    with pytest.raises(RuntimeError, match="not finite"):
        model_bench.fill_deck(DECK, PATHS, {"drive_1": float("nan")})
    with pytest.raises(ValueError):
        model_bench.fill_deck(DECK, PATHS, {"drive_1": "ten"})


def test_fill_deck_rejects_a_deck_without_the_netlist():
    with pytest.raises(RuntimeError, match="SIGNOFF_NETLIST"):
        model_bench.fill_deck(DECK.replace(".include $SIGNOFF_NETLIST\n", ""), PATHS, {})


def test_model_decks_take_every_parameter_that_the_bench_sets():
    parameters = {
        "small_signal": {"frequency": 3.72e6, "supply_low": 1.75, "supply_high": 1.85, "supply_nom": 1.8},
        "large_signal": {"frequency": 3.72e6, "static_capacitance": 2e-12, "drive_1": 1e-5, "drive_2": 2e-5,
                         "drive_3": 3e-5},
        "oscillation": {"kick": 9e-5},
    }
    for name, values in parameters.items():
        filled = model_bench.model_deck(name, PATHS, values)
        assert "$SIGNOFF" not in filled and "$ROOT" not in filled
