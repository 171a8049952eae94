import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import least_amplitude  # noqa: E402
import model_error  # noqa: E402

CASES = Path(__file__).parent / "cases" / "records"


def runs(points):
    return {amplitude: {"vout_mv": str(vout)} for amplitude, vout in points}


def test_least_amplitude_interpolates_between_the_bracketing_runs():
    least, below, above = least_amplitude.least_amplitude(runs([(140, 80.0), (150, 120.0), (160, 160.0)]), 100.0)
    assert least == pytest.approx(145.0)
    assert below == (140, 80.0) and above == (150, 120.0)


def test_least_amplitude_on_a_run_that_gives_the_target_exactly():
    least, _, _ = least_amplitude.least_amplitude(runs([(140, 80.0), (150, 100.0), (160, 160.0)]), 100.0)
    assert least == pytest.approx(150.0)


def test_no_crossing_gives_none():
    assert least_amplitude.least_amplitude(runs([(100, 10.0), (300, 90.0)]), 100.0)[0] is None


def test_run_folders_are_read_by_amplitude(tmp_path):
    for amplitude, vout in [("0.15", 120.0), ("0.12", 60.0)]:
        folder = tmp_path / f"tt_amplitude_{amplitude}"
        folder.mkdir()
        (folder / "run.log").write_text(f"vout_mv             =  {vout}\npce_pct = 50\n")
    found = least_amplitude.read_runs(tmp_path, "tt")
    assert list(found) == [120.0, 150.0]
    assert found[150.0]["vout_mv"] == "120.0"


def test_run_without_an_output_fails(tmp_path):
    for amplitude in ["0.12", "0.15"]:
        folder = tmp_path / f"tt_amplitude_{amplitude}"
        folder.mkdir()
        (folder / "run.log").write_text("pce_pct = 50\n")
    with pytest.raises(SystemExit):
        least_amplitude.read_runs(tmp_path, "tt")


def test_model_record_reads_grid_and_codes():
    grid, codes = model_error.read_record(CASES / "model_record_small.txt")
    assert [(point["amplitude_mv"], point["load"]) for point in grid] == [(100.0, 1.5e6), (200.0, 47e3)]
    assert model_error.error_pct(grid[0]["model_mv"], grid[0]["vout_mv"]) == pytest.approx(10.0)
    assert model_error.error_pct(grid[1]["model_mv"], grid[1]["vout_mv"]) == pytest.approx(-5.0)
    assert [point["load"] for point in codes] == [0.75e6, 1.5e6, 3.0e6]
    assert codes[0]["model_vmid_mv"] == 130.0


def test_record_without_grid_runs_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# nothing\n")
    with pytest.raises(SystemExit):
        model_error.read_record(path)
