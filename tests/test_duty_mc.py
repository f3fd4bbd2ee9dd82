"""doc/duty_mc.py's reader of the ssb runs at 45 and 55 % duty: a known table, the worst sample
taken in either order, and broken run folders, which must fail."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import duty_mc  # noqa: E402


def run(folder, duty, sample, ssb, phase=90.1, gain=0.02, name=None):
    path = folder / (name or f"ss_cold_duty_{duty}_vdd_1.62_sample_{sample}")
    path.mkdir(parents=True)
    lines = [f"ssb_db = {ssb}", f"iq_phase_deg = {phase}", f"iq_gain_db = {gain}"]
    (path / "post.log").write_text("\n".join(lines) + "\n")


def test_known_table_and_worst_in_both_orders(tmp_path):
    run(tmp_path, 0.45, 1, 40.0)
    run(tmp_path, 0.45, 2, 31.5)
    run(tmp_path, 0.55, 1, 29.0)
    run(tmp_path, 0.55, 2, 45.0)
    # the runs without mismatch are not samples and stay out
    (tmp_path / "ss_cold_duty_0.45").mkdir()
    (tmp_path / "ss_cold_duty_0.45" / "post.log").write_text("ssb_db = 60\n")
    rows = duty_mc.collect(tmp_path)
    assert len(rows) == 4
    assert duty_mc.worst(rows, 0.45) == (2, 31.5)
    assert duty_mc.worst(rows, 0.55) == (1, 29.0)
    assert rows[(0.55, 2)]["iq_phase_deg"] == pytest.approx(90.1)


def test_missing_figure_fails(tmp_path):
    run(tmp_path, 0.45, 1, 40.0)
    path = tmp_path / "ss_cold_duty_0.55_vdd_1.62_sample_1"
    path.mkdir()
    (path / "post.log").write_text("ssb_db = 33.0\niq_phase_deg = 90.2\n")
    with pytest.raises(SystemExit):
        duty_mc.collect(tmp_path)


def test_garbled_name_and_gap_fail(tmp_path):
    run(tmp_path, 0.45, 1, 40.0, name="ss_cold_duty_0.45_vdd_1.98_sample_1")
    with pytest.raises(SystemExit):
        duty_mc.collect(tmp_path)
    gap = tmp_path / "gap"
    run(gap, 0.45, 1, 40.0)
    run(gap, 0.45, 3, 41.0)
    run(gap, 0.55, 1, 40.0)
    with pytest.raises(SystemExit):
        duty_mc.collect(gap)


def test_nothing_ran_fails(tmp_path):
    with pytest.raises(SystemExit):
        duty_mc.collect(tmp_path)
