import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sidewall  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b c sub
X0 b a sub sky130_fd_pr__res_high_po_0p35 l=400
X1 c b sub sky130_fd_pr__res_high_po_0p35 l=100
X2 c a sub sub sky130_fd_pr__nfet_01v8 w=1 l=0.5
Cw0 a sub 5.9e-16
.ends cell
"""


def added(text):
    caps = {}
    for line in text.splitlines():
        if line.startswith("Csw"):
            name, first, second, value = line.split()
            caps.setdefault((first, second), 0.0)
            caps[(first, second)] += float(value)
    return caps


def test_half_of_each_sidewall_at_each_end():
    caps = added(sidewall.with_sidewalls(NETLIST))
    per_um = 2 * 55.27e-18
    assert caps[("a", "sub")] == pytest.approx(0.5 * 400 * per_um, rel=1e-4)
    assert caps[("b", "sub")] == pytest.approx(0.5 * 500 * per_um, rel=1e-4)
    assert caps[("c", "sub")] == pytest.approx(0.5 * 100 * per_um, rel=1e-4)


def test_unequal_bars_in_either_order():
    swapped = NETLIST.replace("l=400", "l=TMP").replace("l=100", "l=400").replace("l=TMP", "l=100")
    caps = added(sidewall.with_sidewalls(swapped))
    per_um = 2 * 55.27e-18
    assert caps[("a", "sub")] == pytest.approx(0.5 * 100 * per_um, rel=1e-4)
    assert caps[("c", "sub")] == pytest.approx(0.5 * 400 * per_um, rel=1e-4)


def test_rest_of_the_netlist_is_kept():
    text = sidewall.with_sidewalls(NETLIST)
    for line in NETLIST.splitlines():
        assert line in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("broken", [
    NETLIST.replace(" l=400", ""),
    NETLIST.replace("l=400", "l=4e-4"),
    NETLIST.replace(".ends cell\n", ""),
    NETLIST.replace("X0 b a sub", "X0 b a").replace("X1 c b sub", "X1 c b"),
    "\n".join(line for line in NETLIST.splitlines() if "res_high_po" not in line),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(sidewall.NetlistError):
        sidewall.with_sidewalls(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        sidewall.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
