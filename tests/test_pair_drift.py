import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import pair_drift  # noqa: E402
from lazosc_measure import MeasureError  # noqa: E402


def write_run(folder, name, f_a, f_b):
    os.makedirs(folder / name)
    (folder / name / "post.log").write_text(f"f_a_low_hz = {f_a}\nf_a_high_hz = {f_a}\n"
                                            f"f_b_low_hz = {f_b}\nf_b_high_hz = {f_b}\ndiff_pull_ppm = 0\n")


def test_drifts_are_taken_against_27c_of_the_same_sample(tmp_path):
    f_a, f_b = 3.72e6, 3.7274e6
    write_run(tmp_path, "tt_27c", f_a, f_b)
    write_run(tmp_path, "tt_m20c", f_a * (1 + 50e-6), f_b * (1 + 50e-6))
    write_run(tmp_path, "tt_70c", f_a * (1 - 40e-6), f_b * (1 - 30e-6))
    write_run(tmp_path, "tt_27c_sample_1", 2 * f_a, 2 * f_b)
    write_run(tmp_path, "tt_m20c_sample_1", 2 * f_a * (1 + 10e-6), 2 * f_b)
    write_run(tmp_path, "tt_70c_sample_1", 2 * f_a, 2 * f_b)
    rows = {(suffix, temperature): value for suffix, temperature, value in pair_drift.drift_rows(str(tmp_path))}
    assert rows[("", 27)] == pytest.approx((0, 0, 0), abs=1e-9)
    cold = rows[("", -20)]
    assert cold[0] == pytest.approx(50, abs=1e-6) and cold[1] == pytest.approx(50, abs=1e-6)
    assert cold[2] == pytest.approx(50e-6 * (f_a - f_b) / f_a * 1e6, abs=1e-6)
    hot = rows[("", 70)]
    assert hot[2] == pytest.approx((-40e-6 * f_a + 30e-6 * f_b) / f_a * 1e6, abs=1e-6)
    assert rows[("_sample_1", -20)] == pytest.approx((10, 0, 10), abs=1e-6)


def test_swept_parameter_in_the_folder_names(tmp_path):
    for corner, shift in (("tt_27c", 0), ("tt_m20c", 20e-6), ("tt_70c", -20e-6)):
        write_run(tmp_path, corner + "_vstep_0.0", 3.72e6 * (1 + shift), 3.7274e6)
        write_run(tmp_path, corner + "_vstep_0.0_sample_2", 3.72e6, 3.7274e6 * (1 + shift))
    rows = {(pair_drift.sample_number(tail), temperature): value
            for tail, temperature, value in pair_drift.drift_rows(str(tmp_path))}
    assert rows[(-1, -20)][0] == pytest.approx(20, abs=1e-6)
    assert rows[(2, 70)][1] == pytest.approx(-20, abs=1e-6)
    assert rows[(2, -20)][0] == pytest.approx(0, abs=1e-6)


def test_missing_run_is_recorded_as_a_failure(tmp_path):
    write_run(tmp_path, "tt_27c", 3.72e6, 3.7274e6)
    write_run(tmp_path, "tt_m20c", 3.72e6, 3.7274e6)
    rows = pair_drift.drift_rows(str(tmp_path))
    failed = [value for _, temperature, value in rows if temperature == 70]
    assert len(failed) == 1 and isinstance(failed[0], str)


def test_garbled_log_is_refused(tmp_path):
    os.makedirs(tmp_path / "run")
    (tmp_path / "run" / "post.log").write_text("f_a_high_hz = 3.72e6\nf_b_high_hz = many\n")
    with pytest.raises(MeasureError):
        pair_drift.read_frequencies(str(tmp_path / "run" / "post.log"))
    with pytest.raises(MeasureError):
        pair_drift.samples(str(tmp_path))


def test_section_replaces_its_own_part_only(tmp_path):
    rst = tmp_path / "records.rst"
    rst.write_text("Model records\n=============\n\nkept\n")
    pair_drift.replace_section(str(rst), pair_drift.section([("", 27, (0.0, 0.0, 0.0))], "make pair-drift"))
    pair_drift.replace_section(str(rst), pair_drift.section([("", 70, (1.0, 2.0, -1.0))], "make pair-drift"))
    text = rst.read_text()
    assert text.startswith("Model records") and "kept" in text
    assert text.count(pair_drift.HEADING) == 1 and "+1.00" in text and "+0.00" not in text
