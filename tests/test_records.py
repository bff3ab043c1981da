import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import records  # noqa: E402
from lazosc_measure import MeasureError  # noqa: E402

TEXT = """rneg_ohm = 2251.1
lm_sweep -1.0 74757
lm_sweep 0.0 74382
lm_sweep 1.0 74013
supply_step 1 1.70 74380
supply_step 2 1.90 74383
"""


def test_parse_records_in_order():
    sweep, supply = records.parse_records(TEXT)
    assert sweep == [(-1.0, 74757), (0.0, 74382), (1.0, 74013)]
    assert supply == [(1, 1.7, 74380), (2, 1.9, 74383)]


def test_parse_records_rejects_garbled_and_missing_lines():
    with pytest.raises(MeasureError):
        records.parse_records(TEXT.replace("lm_sweep 0.0 74382", "lm_sweep 0.0 x"))
    with pytest.raises(MeasureError):
        records.parse_records("\n".join(line for line in TEXT.splitlines() if not line.startswith("supply")))
    with pytest.raises(MeasureError):
        records.parse_records(TEXT.replace("74382", "0"))


def test_read_parameters(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("VDD0 1.8\nC1 6.09e-12\nGM_IM_A1 -3.1e-06\n")
    assert records.read_parameters(path) == {"VDD0": 1.8, "C1": 6.09e-12, "GM_IM_A1": -3.1e-06}
    path.write_text("VDD0 1.8\nC1 six\n")
    with pytest.raises(MeasureError):
        records.read_parameters(path)
    path.write_text("C1 6e-12\n")
    with pytest.raises(MeasureError):
        records.read_parameters(path)
    with pytest.raises(MeasureError):
        records.read_parameters(tmp_path / "missing.txt")


def test_model_tables_keep_the_pair_drift_section(tmp_path):
    sweep, supply = records.parse_records(TEXT)
    rst = tmp_path / "records.rst"
    rst.write_text("Model records\n=============\n\nold tables\n\n" + records.DRIFT_HEADING + "\n"
                   + "=" * len(records.DRIFT_HEADING) + "\n\ndrift table\n")
    records.write_outputs(sweep, supply, str(tmp_path), str(rst), "`make records`")
    text = rst.read_text()
    assert "old tables" not in text and "74757" in text
    assert text.count(records.DRIFT_HEADING) == 1 and text.rstrip().endswith("drift table")
