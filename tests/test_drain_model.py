import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import drain_current  # noqa: E402
import drain_model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "drain_model")
THERMAL = drain_current.BOLTZMANN_OVER_Q * 300.15
LIMIT = 25.0
HI_SHARE = 1.0 / 3.0

# Close to what tt gives, so the synthetic sweeps cover the same regions
PMOS = {
    "specific_current": 1.5e-5, "onset_voltage": 0.25, "slope": 1.18, "slope_voltage": 0.87,
    "sigma": 0.16, "dibl_voltage": 0.29, "junction_current": 1.5e-15, "junction_n": 1.1,
    "junction_conductance": 1e-12,
}
NMOS = {
    "specific_current": 7.6e-6, "threshold": 0.43, "gate_slope": 1.25, "sigma": 0.009,
    "slope": 1.0, "slope_voltage": None, "dibl_voltage": None,
    "junction_current": 1.8e-14, "junction_n": 1.3, "junction_conductance": 1e-12,
}


# Region bounds as the cell's waveforms give them at tt, within the synthetic lattices
BOUNDS = {
    ("pmos", "fwd"): ((0.0, 0.35), (-0.10, 0.30)),
    ("pmos", "rev"): ((-0.35, 0.0), (-0.10, 0.15)),
    ("nmos", "fwd"): ((-0.15, 0.25), (-0.35, 0.0), (-0.40, 0.40)),
    ("nmos", "rev"): ((-0.15, 0.10), (0.0, 0.40), (-0.55, 0.10)),
}


def lattice(span):
    return np.round(np.linspace(span[0], span[1], drain_current.lattice_size(span)), 6)


def synthetic_pmos(params=PMOS):
    v_hi, v_input = np.meshgrid(lattice(drain_current.PMOS_HI), lattice(drain_current.PMOS_INPUT), indexing="ij")
    v_input, v_hi = v_input.ravel(), v_hi.ravel()
    current = drain_current.pmos_current(v_input, v_hi, params, THERMAL)
    source = dict(params, junction_current=params["junction_current"] * (1.0 - HI_SHARE) / HI_SHARE)
    well = drain_current.junction(v_input, source, THERMAL) + drain_current.junction(v_hi, params, THERMAL)
    return drain_current.Sweep(v_input, v_hi, current, well)


def synthetic_nmos(params=NMOS):
    v_input, v_gate = np.meshgrid(lattice(drain_current.NMOS_INPUT), lattice(drain_current.NMOS_GATE), indexing="ij")
    v_gate, v_input = v_gate.ravel(), v_input.ravel()
    current = drain_current.nmos_current(v_gate, v_input, params, THERMAL)
    body = drain_current.junction(-v_input, params, THERMAL)
    return drain_current.Sweep(v_gate, v_input, current, body)


def exact_points():
    pmos_params, nmos_params, _, _ = drain_model.evaluate(synthetic_pmos(), synthetic_nmos(), HI_SHARE, THERMAL,
                                                          BOUNDS)
    return (drain_model.lattice_points("pmos", synthetic_pmos(), pmos_params, THERMAL, BOUNDS)
            + drain_model.lattice_points("nmos", synthetic_nmos(), nmos_params, THERMAL, BOUNDS))


def scaled(points, region, factor):
    return [(device, name, vds, simulated, modelled * factor if name == region else modelled, label)
            for device, name, vds, simulated, modelled, label in points]


def flat_region(device, region, count, simulated=1e-9, sign=1.0):
    return [(device, region, sign * 0.2, sign * simulated, sign * simulated, index) for index in range(count)]


# Expressions and extraction

def test_exact_expressions_score_zero():
    pmos_params, nmos_params, residuals, result = drain_model.evaluate(
        synthetic_pmos(), synthetic_nmos(), HI_SHARE, THERMAL, BOUNDS)
    assert result["error"] < 0.01
    assert max(residuals) < 1e-6
    for key in ("specific_current", "onset_voltage", "slope", "slope_voltage", "sigma", "dibl_voltage"):
        assert pmos_params[key] == pytest.approx(PMOS[key], rel=1e-4)
    for key in ("specific_current", "threshold", "gate_slope", "sigma"):
        assert nmos_params[key] == pytest.approx(NMOS[key], rel=1e-4)
    for params, expected in ((pmos_params, PMOS), (nmos_params, NMOS)):
        for key in ("junction_current", "junction_n", "junction_conductance"):
            assert params[key] == pytest.approx(expected[key], rel=0.01)


def test_forward_current_is_positive_in_the_cell_direction():
    # PMOS with its input above hi, NMOS with its input below lo
    assert drain_current.pmos_current(0.3, 0.1, PMOS, THERMAL) > 0
    assert drain_current.pmos_current(-0.3, 0.1, PMOS, THERMAL) < 0
    assert drain_current.nmos_current(0.2, -0.2, NMOS, THERMAL) > 0
    assert drain_current.nmos_current(0.0, 0.3, NMOS, THERMAL) < 0


def test_weak_inversion_slope_follows_the_extracted_factor():
    # A 25 mV step of both terminals at the bottom of the PMOS range, |Vds| held
    low = drain_current.pmos_current(-0.30, -0.05, PMOS, THERMAL)
    high = drain_current.pmos_current(-0.275, -0.025, PMOS, THERMAL)
    expected = (drain_current.pinch(-0.025, PMOS["slope"], PMOS["slope_voltage"])
                - drain_current.pinch(-0.05, PMOS["slope"], PMOS["slope_voltage"])) / THERMAL
    assert np.log(high / low) == pytest.approx(expected, rel=0.01)
    assert np.log(high / low) < 0.025 / THERMAL / 1.1


def test_sign_swapped_simulation_fails():
    pmos = synthetic_pmos()
    flipped = drain_current.Sweep(pmos.first, pmos.second, -pmos.current, pmos.junction)
    with pytest.raises(drain_current.BenchError):
        drain_model.evaluate(flipped, synthetic_nmos(), HI_SHARE, THERMAL, BOUNDS)


def test_current_twice_too_large_is_caught():
    points = exact_points()
    doubled = [(device, region, vds, 2.0 * simulated, modelled, label)
               for device, region, vds, simulated, modelled, label in points]
    assert drain_model.score(doubled, THERMAL)["error"] == pytest.approx(50.0, rel=1e-3)


# Scoring

def test_reverse_scaled_by_one_and_a_half_fails():
    result = drain_model.score(scaled(exact_points(), "rev", 1.5), THERMAL)
    assert result["rev"] == pytest.approx(50.0, rel=1e-3)
    assert result["fwd"] < 0.01
    assert result["error"] > LIMIT


def test_forward_scaled_by_one_half_fails():
    result = drain_model.score(scaled(exact_points(), "fwd", 0.5), THERMAL)
    assert result["fwd"] == pytest.approx(50.0, rel=1e-3)
    assert result["rev"] < 0.01
    assert result["error"] > LIMIT


def test_grid_without_reverse_points_fails():
    points = [point for point in exact_points() if point[1] == "fwd"]
    with pytest.raises(drain_current.BenchError, match="rev"):
        drain_model.score(points, THERMAL)


def test_grid_without_one_device_fails():
    points = [point for point in exact_points() if point[0] == "pmos"]
    with pytest.raises(drain_current.BenchError, match="nmos"):
        drain_model.score(points, THERMAL, ("pmos", "nmos"))


def test_region_needs_twenty_points():
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 19, sign=-1.0))
    with pytest.raises(drain_current.BenchError, match="19 points"):
        drain_model.score(points, THERMAL)
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0))
    assert drain_model.score(points, THERMAL)["error"] == 0.0


def test_points_under_two_thermal_voltages_are_left_out():
    points = flat_region("nmos", "fwd", 20) + flat_region("nmos", "rev", 20, sign=-1.0)
    near_zero = ("nmos", "rev", 1.9 * THERMAL, -1e-9, -5e-9, "near")
    assert drain_model.score(points + [near_zero], THERMAL)["rev"] == 0.0
    counted = ("nmos", "rev", 2.1 * THERMAL, -1e-9, -5e-9, "counted")
    assert drain_model.score(points + [counted], THERMAL)["rev"] == pytest.approx(400.0)


def test_floor_is_one_percent_of_the_region_or_ten_picoamps():
    largest = ("pmos", "rev", -0.2, -1e-6, -1e-6, "largest")
    small = ("pmos", "rev", -0.2, -1e-10, -2.1e-9, "small")
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 18, sign=-1.0) + [largest, small]
    # 2 nA of error against a floor of 10 nA
    assert drain_model.score(points, THERMAL)["rev"] == pytest.approx(20.0)

    tiny = ("pmos", "rev", -0.2, -1e-13, -5.1e-12, "tiny")
    points = (flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 19, simulated=1e-12, sign=-1.0)
              + [tiny])
    # 5 pA of error against the 10 pA floor
    assert drain_model.score(points, THERMAL)["rev"] == pytest.approx(50.0)


def test_regions_are_floored_apart():
    # A blocking error of 1 nA must show beside a forward current of 10 uA
    forward = flat_region("pmos", "fwd", 20, simulated=1e-5)
    blocking = flat_region("pmos", "rev", 19, simulated=1e-9, sign=-1.0)
    wrong = ("pmos", "rev", -0.2, -1e-9, -2e-9, "wrong")
    assert drain_model.score(forward + blocking + [wrong], THERMAL)["rev"] == pytest.approx(100.0)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_worst_point_is_found_in_either_order(order):
    errors = {"first": 1.10, "second": 1.30}
    base = flat_region("nmos", "fwd", 20) + flat_region("nmos", "rev", 20, sign=-1.0)
    unequal = [("nmos", "fwd", -0.2, 1e-9, errors[name] * 1e-9, name) for name in order]
    result = drain_model.score(base + unequal, THERMAL)
    assert result["worst"][("nmos", "fwd")][1] == "second"
    assert result["fwd"] == pytest.approx(30.0)
    assert result["error"] == pytest.approx(30.0)


@pytest.mark.parametrize("order", [("fwd", "rev"), ("rev", "fwd")])
def test_error_is_the_larger_region_in_either_order(order):
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0)
    factors = dict(zip(order, (1.2, 1.4)))
    points = scaled(scaled(points, "fwd", factors["fwd"]), "rev", factors["rev"])
    result = drain_model.score(points, THERMAL)
    assert result["error"] == pytest.approx(40.0)
    assert result[order[1]] == pytest.approx(40.0)


def test_point_that_is_not_a_number_fails():
    points = flat_region("pmos", "fwd", 20) + flat_region("pmos", "rev", 20, sign=-1.0)
    points.append(("pmos", "fwd", 0.2, float("nan"), 1e-9, "nan"))
    with pytest.raises(drain_current.BenchError):
        drain_model.score(points, THERMAL)


# Simulation output

def test_sweep_is_read():
    sweep = drain_current.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_current.PMOS_COLUMNS, 3, +1)
    assert sweep.current_at(0.1, 0.0) == pytest.approx(2.8e-8)
    assert sweep.junction_at(-0.1, 0.0) == pytest.approx(1e-13)


def test_body_sign_turns_the_p_well_current():
    sweep = drain_current.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_current.PMOS_COLUMNS, 3, -1)
    assert sweep.junction_at(-0.1, 0.0) == pytest.approx(-1e-13)


@pytest.mark.parametrize("name", ["missing.txt", "sweep_empty.txt", "sweep_garbled.txt", "sweep_nan.txt",
                                  "sweep_short_row.txt", "sweep_wrong_columns.txt"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(drain_current.BenchError):
        drain_current.read_sweep(os.path.join(CASES, name), drain_current.PMOS_COLUMNS, 3, +1)


def test_truncated_output_fails():
    with pytest.raises(drain_current.BenchError, match="rows"):
        drain_current.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_current.PMOS_COLUMNS, 4, +1)


def test_point_off_the_sweep_fails():
    sweep = drain_current.read_sweep(os.path.join(CASES, "sweep_ok.txt"), drain_current.PMOS_COLUMNS, 3, +1)
    with pytest.raises(drain_current.BenchError):
        sweep.current_at(0.05, 0.0)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(drain_current.BenchError):
        drain_current.read_sweep(str(tmp_path / "pmos.txt"), drain_current.PMOS_COLUMNS, 493, +1)


# Devices as in the cell

def test_geometry_comes_from_the_cell():
    cell = os.path.join(CASES, "cell.spice")
    pmos = drain_current.device_geometry(cell, drain_current.PMOS_MODEL, "drain")
    assert pmos == {"w": 10, "l": 0.35, "nf": 2, "ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16}
    nmos = drain_current.device_geometry(cell, drain_current.NMOS_MODEL, "source")
    assert nmos == {"w": 60, "l": 2, "nf": 6, "ad": 8.7, "as": 11.6, "pd": 61.74, "ps": 82.32}
    line = drain_current.instance_line("XMN", ["input", "gate", "lo", "body"], drain_current.NMOS_MODEL, nmos)
    assert "ad=8.7 " in line and "as=11.6 " in line


def test_extracted_fingers_add_up_to_the_schematic_device():
    cell = os.path.join(CASES, "cell.spice")
    fingers = os.path.join(CASES, "cell_fingers.spice")
    for model, outer in ((drain_current.PMOS_MODEL, "drain"), (drain_current.NMOS_MODEL, "source")):
        expected = drain_current.device_geometry(cell, model, outer)
        found = drain_current.device_geometry(fingers, model, outer)
        assert found == pytest.approx(expected)


@pytest.mark.parametrize("name, model", [("cell_unequal.spice", drain_current.PMOS_MODEL),
                                         ("cell_no_junctions.spice", drain_current.NMOS_MODEL),
                                         ("cell_units.spice", drain_current.NMOS_MODEL),
                                         ("missing.spice", drain_current.NMOS_MODEL)])
def test_unusable_cell_fails(name, model):
    with pytest.raises(drain_current.BenchError):
        drain_current.device_geometry(os.path.join(CASES, name), model, "source")


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drain_model.py")],
                         cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "error_pct" not in run.stdout


def fake_ngspice(folder, text, code):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    script.chmod(0o755)


@pytest.mark.parametrize("text, code", [("Error: unknown model sky130_fd_pr__pfet_01v8_lvt", 0),
                                        ("ngspice stopped", 1),
                                        ("doAnalyses: simulation(s) aborted", 0)])
def test_simulator_error_fails(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, text, code)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(drain_current.BenchError, match="ngspice failed"):
        drain_current.simulate("* deck\n.end\n", "pmos", str(tmp_path))


def test_bench_with_no_output_exits_non_zero(tmp_path):
    # ngspice that runs cleanly and writes nothing
    fake_ngspice(tmp_path, "done", 0)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    environment = dict(os.environ, PATH=f"{tmp_path}{os.pathsep}{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=os.path.join(CASES, "cell_fingers.spice"),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "drain_model.py")],
                         cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no simulation output" in run.stderr
    assert "error_pct" not in run.stdout


# Charge per period

PERIOD = 1e-5
PORTS = ["rf_p", "rf_n", "vmid", "vout", "vss"]


def sine_period(points=4001):
    time = np.linspace(0.0, PERIOD, points)
    return time, np.sin(2.0 * np.pi * time / PERIOD)


def test_sine_charges_split_by_the_drop():
    time, wave = sine_period()
    # 1 uA peak: 1e-6 / (pi f) each half
    half = 1e-6 * PERIOD / np.pi
    forward, reverse = drain_model.region_charges(time, wave, 1e-6 * wave)
    assert forward == pytest.approx(half, rel=1e-5)
    assert reverse == pytest.approx(-half, rel=1e-5)
    forward, reverse = drain_model.region_charges(time, -wave, 1e-6 * wave)
    assert forward == pytest.approx(-half, rel=1e-5)
    assert reverse == pytest.approx(half, rel=1e-5)


def test_step_is_split_where_the_drop_crosses():
    # The drop crosses a quarter of the way in, the current rises linearly from 0 to 4 nA
    forward, reverse = drain_model.region_charges([0.0, 4e-9], [0.01, -0.03], [0.0, 4e-9])
    assert forward == pytest.approx(0.5 * 1e-9 * 1e-9)
    assert reverse == pytest.approx(0.5 * (1e-9 + 4e-9) * 3e-9)


@pytest.mark.parametrize("time, drop, current", [
    ([0.0], [0.1], [1e-9]),
    ([0.0, 1e-9, 2e-9], [0.1, 0.1], [1e-9, 1e-9, 1e-9]),
    ([0.0, 1e-9], [0.1, float("nan")], [1e-9, 1e-9]),
    ([0.0, 2e-9, 1e-9], [0.1, 0.1, 0.1], [1e-9, 1e-9, 1e-9]),
])
def test_unusable_waveform_fails(time, drop, current):
    with pytest.raises(drain_model.BenchError):
        drain_model.region_charges(time, drop, current)


def charge_rows(errors, kind="pmos"):
    """One device per entry, 1 pC forward and 0.1 pC reverse, modelled with the given relative errors."""
    rows = []
    for label, (forward_error, reverse_error) in errors.items():
        rows.append((kind, "fwd", 1e-12, 1e-12 * (1.0 + forward_error), label))
        rows.append((kind, "rev", -1e-13, -1e-13 * (1.0 + reverse_error), label))
    return rows


def test_charge_score_is_the_largest_relative_error():
    result = drain_model.charge_score(charge_rows({"a": (0.10, -0.05), "b": (-0.20, 0.30)}), PERIOD)
    assert result["fwd"] == pytest.approx(20.0)
    assert result["rev"] == pytest.approx(30.0)
    assert result["error"] == pytest.approx(30.0)
    assert result["worst"][("pmos", "rev")][1] == "b"


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_charge_worst_is_found_in_either_order(order):
    errors = {"small": (0.11, 0.0), "large": (-0.42, 0.0)}
    result = drain_model.charge_score(charge_rows({name: errors[name] for name in order}), PERIOD)
    assert result["worst"][("pmos", "fwd")] == (pytest.approx(42.0), "large")
    assert result["error"] == pytest.approx(42.0)


def test_charge_twice_too_large_is_caught():
    result = drain_model.charge_score(charge_rows({"a": (1.0, 0.0)}), PERIOD)
    assert result["fwd"] == pytest.approx(100.0)


def test_charge_floor_is_one_percent_of_the_region_or_ten_picoamps():
    rows = charge_rows({"a": (0.0, 0.0)})
    # 1 fC simulated and 3 fC modelled, against 1% of 1 pC
    rows.append(("pmos", "fwd", 1e-15, 3e-15, "tiny"))
    assert drain_model.charge_score(rows, PERIOD)["fwd"] == pytest.approx(20.0)
    # 10 pA over the period is 0.1 fC
    rows = [("nmos", "fwd", 1e-17, 5e-17, "a"), ("nmos", "rev", -1e-17, -1e-17, "a")]
    assert drain_model.charge_score(rows, PERIOD)["fwd"] == pytest.approx(40.0)


def test_floored_charge_comes_back_with_its_own_error():
    rows = charge_rows({"a": (0.0, 0.0)})
    rows.append(("pmos", "fwd", 1e-15, 3e-15, "tiny"))
    result = drain_model.charge_score(rows, PERIOD)
    assert result["floor"][("pmos", "fwd")] == pytest.approx(1e-14)
    assert result["floor"][("pmos", "rev")] == pytest.approx(1e-15)
    tiny = [entry for entry in result["errors"] if entry[-1] == "tiny"]
    assert tiny == [("pmos", "fwd", pytest.approx(20.0), pytest.approx(200.0), True, "tiny")]
    assert not any(entry[4] for entry in result["errors"] if entry[-1] == "a")


def test_run_figures_name_the_floored_ones():
    rows = [
        ("nmos", "fwd", 1e-12, 1.1e-12, ("nmos_cell1_p", "low")),
        ("nmos", "fwd", 1e-12, 0.95e-12, ("nmos_cell1_p", "high")),
        ("nmos", "rev", -1e-16, -0.5e-16, ("nmos_cell1_p", "low")),
        ("nmos", "rev", -1e-16, -0.9e-16, ("nmos_cell2_p", "low")),
        ("nmos", "rev", -1e-13, -1.2e-13, ("nmos_cell1_p", "high")),
    ]
    figures = drain_model.run_figures(drain_model.charge_score(rows, PERIOD))
    assert figures[("low", "nmos", "fwd")] == (pytest.approx(10.0), pytest.approx(10.0), False)
    # 0.05 fC off on 0.1 fC, against a floor of 1 fC
    assert figures[("low", "nmos", "rev")] == (pytest.approx(5.0), pytest.approx(50.0), True)
    assert figures[("high", "nmos", "rev")] == (pytest.approx(20.0), pytest.approx(20.0), False)


def test_pmos_forward_reach_and_the_charge_past_two_thermal_voltages():
    time, wave = sine_period()
    v_hi = 0.20 + 0.12 * wave
    waveforms = {"synthetic": {"time": time, "devices": {
        "pmos_cell1_n": (v_hi + 0.03 * wave, v_hi, 1e-6 * wave),
        "nmos_cell1_p": (0.3 * wave, -0.3 * wave, 1e-6 * wave),
    }}}
    largest, where, beyond = drain_model.pmos_forward_reach(waveforms, THERMAL)
    assert largest == pytest.approx(0.03, rel=1e-4)
    assert where == "synthetic"
    assert beyond == 0.0
    # 0.10 V peak: the drop is over 2 Ut for the middle of each forward half
    waveforms["synthetic"]["devices"]["pmos_cell1_n"] = (v_hi + 0.10 * wave, v_hi, 1e-6 * wave)
    largest, _, beyond = drain_model.pmos_forward_reach(waveforms, THERMAL)
    start = np.arcsin(2.0 * THERMAL / 0.10)
    assert largest == pytest.approx(0.10, rel=1e-4)
    assert beyond == pytest.approx(np.cos(start), rel=1e-3)


def test_charge_region_missing_fails():
    rows = [row for row in charge_rows({"a": (0.0, 0.0)}) if row[1] == "fwd"]
    with pytest.raises(drain_model.BenchError, match="rev"):
        drain_model.charge_score(rows, PERIOD)


def test_no_charge_at_all_fails():
    rows = [("pmos", "fwd", 0.0, 1e-12, "a"), ("pmos", "rev", -1e-13, -1e-13, "a")]
    with pytest.raises(drain_model.BenchError, match="no charge"):
        drain_model.charge_score(rows, PERIOD)


def test_charge_not_a_number_fails():
    rows = charge_rows({"a": (0.0, 0.0)}) + [("pmos", "fwd", float("nan"), 1e-12, "b")]
    with pytest.raises(drain_model.BenchError):
        drain_model.charge_score(rows, PERIOD)


def small_drop_waveform():
    """PMOS biases over one period whose drop stays within 2 Ut both ways, as in operation."""
    time, wave = sine_period()
    v_hi = 0.20 + 0.12 * wave
    v_input = v_hi + 0.038 * wave - 0.008
    assert np.max(np.abs(v_input - v_hi)) < 2.0 * THERMAL
    simulated = drain_current.pmos_current(v_input, v_hi, PMOS, THERMAL)
    return {"synthetic": {"time": time, "devices": {"pmos_cell1_n": (v_input, v_hi, simulated)}}}


def test_exact_expression_scores_zero_along_a_waveform():
    rows = drain_model.charge_rows(small_drop_waveform(), {"pmos": PMOS}, THERMAL)
    assert drain_model.charge_score(rows, PERIOD)["error"] < 1e-9


def test_expression_wrong_only_under_two_thermal_voltages_fails(monkeypatch):
    exact = drain_model.device_current

    def wrong(kind, first, second, params, thermal):
        drop = drain_model.forward_drop(kind, first, second)
        return exact(kind, first, second, params, thermal) * np.where(np.abs(drop) < 2.0 * thermal, 1.5, 1.0)

    # The lattice leaves every such point out
    points = [(device, region, vds, simulated, modelled * (1.5 if abs(vds) < 2.0 * THERMAL else 1.0), label)
              for device, region, vds, simulated, modelled, label in exact_points()]
    assert drain_model.score(points, THERMAL)["error"] < 0.01

    monkeypatch.setattr(drain_model, "device_current", wrong)
    rows = drain_model.charge_rows(small_drop_waveform(), {"pmos": PMOS}, THERMAL)
    result = drain_model.charge_score(rows, PERIOD)
    assert result["fwd"] == pytest.approx(50.0, rel=1e-3)
    assert result["rev"] == pytest.approx(50.0, rel=1e-3)
    assert result["error"] > LIMIT


# Device currents from ngspice's vectors

def test_pass_device_current_into_hi():
    device = {"kind": "pmos", "gate": "cell1_p", "body": "cell1_p", "outer": "vmid", "input": "cell1_n",
              "fingers": [("X10", "vmid", "cell1_n", {}), ("X11", "cell1_n", "vmid", {})]}
    vectors = {"v(vmid)": np.array([0.30, 0.30]), "v(xcore.cell1_n)": np.array([0.33, 0.25]),
               "v(xcore.cell1_p)": np.array([0.0, 0.0])}
    for instance, values in (("x10", ([1e-6, 2e-8], [1e-12, 1e-12], [5e-12, 5e-12])),
                             ("x11", ([3e-6, 4e-8], [7e-12, 7e-12], [2e-12, 2e-12]))):
        for name, value in zip(drain_model.finger_vectors("pmos", instance), values):
            vectors[name] = np.array(value)
    first, second, current = drain_model.device_waveform(device, vectors, PORTS)
    assert first == pytest.approx([0.33, 0.25])
    assert second == pytest.approx([0.30, 0.30])
    # forward into hi, less the hi junctions, then backwards
    assert current == pytest.approx([4e-6 - 3e-12, -6e-8 - 3e-12], rel=1e-9)


def test_clamp_device_current_into_its_input():
    device = {"kind": "nmos", "gate": "cell1_n", "body": "vss", "outer": "vss", "input": "cell1_p",
              "fingers": [("X1", "cell1_p", "vss", {})]}
    vectors = {"v(xcore.cell1_p)": np.array([-0.1, 0.2]), "v(xcore.cell1_n)": np.array([0.2, -0.1])}
    for name, value in zip(drain_model.finger_vectors("nmos", "x1"), ([5e-6, 1e-9], [2e-12, -1e-13], [0.0, 0.0])):
        vectors[name] = np.array(value)
    first, second, current = drain_model.device_waveform(device, vectors, PORTS)
    assert first == pytest.approx([0.2, -0.1])
    assert second == pytest.approx([-0.1, 0.2])
    assert current == pytest.approx([5e-6 + 2e-12, -1e-9 - 1e-13], rel=1e-9)


def test_finger_vector_names_reach_into_the_core():
    assert drain_model.finger_vectors("pmos", "X23") == [
        "@m.xcore.x23.msky130_fd_pr__pfet_01v8_lvt[id]", "@m.xcore.x23.msky130_fd_pr__pfet_01v8_lvt[ibd]",
        "@m.xcore.x23.msky130_fd_pr__pfet_01v8_lvt[ibs]"]


def test_negative_channel_current_fails():
    device = {"kind": "nmos", "gate": "cell1_n", "body": "vss", "outer": "vss", "input": "cell1_p",
              "fingers": [("X1", "cell1_p", "vss", {})]}
    vectors = {"v(xcore.cell1_p)": np.array([-0.1, 0.2]), "v(xcore.cell1_n)": np.array([0.2, -0.1])}
    for name, value in zip(drain_model.finger_vectors("nmos", "x1"), ([5e-6, -1e-9], [0.0, 0.0], [0.0, 0.0])):
        vectors[name] = np.array(value)
    with pytest.raises(drain_model.BenchError, match="negative"):
        drain_model.device_waveform(device, vectors, PORTS)


def test_missing_device_vector_fails():
    device = {"kind": "nmos", "gate": "cell1_n", "body": "vss", "outer": "vss", "input": "cell1_p",
              "fingers": [("X1", "cell1_p", "vss", {})]}
    vectors = {"v(xcore.cell1_p)": np.array([-0.1, 0.2]), "v(xcore.cell1_n)": np.array([0.2, -0.1])}
    with pytest.raises(drain_model.BenchError, match="X1"):
        drain_model.device_waveform(device, vectors, PORTS)


# Waveforms

def test_cell_layout_names_every_device():
    layout = drain_model.cell_layout(os.path.join(CASES, "cell_fingers.spice"))
    names = [device["name"] for device in layout]
    assert names == ["nmos_cell1_n", "nmos_cell1_p", "nmos_cell2_n", "nmos_cell2_p",
                     "pmos_cell1_n", "pmos_cell1_p", "pmos_cell2_n", "pmos_cell2_p"]
    pmos = layout[names.index("pmos_cell2_p")]
    assert (pmos["gate"], pmos["body"], pmos["outer"]) == ("cell2_n", "cell2_n", "vout")
    assert sorted(finger[0] for finger in pmos["fingers"]) == ["X14", "X15"]
    nmos = layout[names.index("nmos_cell1_p")]
    assert (nmos["gate"], nmos["outer"]) == ("cell1_n", "vss")
    assert len(nmos["fingers"]) == 6


def test_pass_device_with_its_well_off_its_gate_fails():
    with pytest.raises(drain_model.BenchError, match="well"):
        drain_model.cell_layout(os.path.join(CASES, "cell_well_off_gate.spice"))


def test_deck_wires_the_core_by_its_ports():
    netlist = os.path.join(CASES, "cell_fingers.spice")
    ports = drain_model.subcircuit_ports(netlist, "rectifier_core")
    assert ports == PORTS
    layout = drain_model.cell_layout(netlist)
    columns = drain_model.waveform_columns(layout, ports)
    assert columns[:5] == ["v(vout)", "v(vmid)", "v(xcore.cell1_n)", "v(xcore.cell1_p)", "v(xcore.cell2_n)"]
    deck = drain_model.waveform_deck("header.spice", netlist, ports, ["vmid", "vout", "vss", "cell1_p"],
                                     1.5e6, 0.2, columns, "out.txt")
    assert "\nXcore rf_p rf_n vmid vout 0 rectifier_core\n" in deck
    assert "\nXwells vmid vout 0 cell1_p rectifier_wells\n" in deck
    assert "\nRload vout 0 1.5e+06\n" in deck
    assert "sin(0 -0.2 100000)" in deck
    assert "\ntran 20n 0.002 0.00189 20n\n" in deck


def test_core_without_its_subcircuit_fails():
    with pytest.raises(drain_model.BenchError, match="rectifier_core"):
        drain_model.subcircuit_ports(os.path.join(CASES, "cell.spice"), "rectifier_core")


def test_waveform_is_read():
    time, vectors = drain_model.read_columns(os.path.join(CASES, "waveform_ok.txt"), ["v(vout)", "v(cell1_p)"])
    assert time == pytest.approx([0.0, 5e-6, 1e-5])
    assert vectors["v(cell1_p)"] == pytest.approx([-0.1, 0.1, -0.1])


@pytest.mark.parametrize("name", ["missing.txt", "waveform_empty.txt", "waveform_garbled.txt", "waveform_nan.txt",
                                  "waveform_short_row.txt", "waveform_wrong_columns.txt"])
def test_missing_or_garbled_waveform_fails(name):
    with pytest.raises(drain_model.BenchError):
        drain_model.read_columns(os.path.join(CASES, name), ["v(vout)", "v(cell1_p)"])


def test_settling_is_the_drift_over_five_periods():
    time = np.linspace(0.0, 11 * PERIOD, 11001)
    vout = 0.3 + 1e-3 * time / PERIOD
    assert drain_model.settling(time, vout, PERIOD) == pytest.approx(5e-3, rel=1e-3)
    assert drain_model.settling(time, 0.3 - 1e-3 * time / PERIOD, PERIOD) == pytest.approx(-5e-3, rel=1e-3)
    with pytest.raises(drain_model.BenchError, match="ten"):
        drain_model.settling(time[time > 2 * PERIOD], vout[time > 2 * PERIOD], PERIOD)


def test_last_period_has_both_ends():
    time = np.array([0.0, 0.3, 0.7, 1.2, 1.6, 2.0]) * PERIOD
    grid, vectors = drain_model.last_period(time, {"v(vout)": time / PERIOD}, PERIOD)
    assert grid[0] == pytest.approx(PERIOD)
    assert grid[-1] == pytest.approx(2 * PERIOD)
    assert vectors["v(vout)"] == pytest.approx(grid / PERIOD)


def test_bounds_come_from_the_waveforms():
    first = np.array([-0.21, 0.05, 0.31, 0.10])
    second = np.array([0.11, -0.27, -0.02, 0.24])
    bounds = drain_model.region_bounds({"nmos": [(first, second)], "pmos": [(second, first)]})
    # NMOS forward where the input is below lo, with its gate over its input as a third bound
    assert bounds[("nmos", "fwd")] == ((0.05, 0.325), (-0.275, 0.0), (0.3, 0.35))
    assert bounds[("nmos", "rev")] == ((-0.225, 0.1), (0.1, 0.25), (-0.325, -0.125))
    assert bounds[("pmos", "fwd")] == ((0.1, 0.25), (-0.225, 0.1))
    assert bounds[("pmos", "rev")] == ((-0.275, 0.0), (0.05, 0.325))
    assert drain_model.within(bounds[("nmos", "fwd")], 0.3, -0.025)
    assert not drain_model.within(bounds[("nmos", "fwd")], 0.05, -0.025)


def test_region_never_entered_fails():
    first = np.array([0.1, 0.2])
    with pytest.raises(drain_model.BenchError, match="rev"):
        drain_model.region_bounds({"nmos": [(first, -first)]})


def test_lattice_keeps_only_the_points_within_bounds():
    points = exact_points()
    assert all(drain_model.within(BOUNDS[(device, region)], *label)
               for device, region, _, _, _, label in points)
    narrow = dict(BOUNDS)
    narrow[("pmos", "rev")] = ((-0.35, 0.0), (-0.10, 0.05))
    pmos_params, _, _, _ = drain_model.evaluate(synthetic_pmos(), synthetic_nmos(), HI_SHARE, THERMAL, BOUNDS)
    kept = drain_model.lattice_points("pmos", synthetic_pmos(), pmos_params, THERMAL, narrow)
    assert max(label[1] for _, region, _, _, _, label in kept if region == "rev") == pytest.approx(0.05)


def test_lattice_spans_the_waveforms_and_the_extraction_points():
    bounds = {("pmos", "fwd"): ((0.175, 0.40), (0.175, 0.40)), ("pmos", "rev"): ((-0.40, 0.35), (-0.05, 0.35))}
    spans = drain_model.sweep_spans(bounds, "pmos", (drain_current.PMOS_INPUT, drain_current.PMOS_HI))
    assert spans == [(-0.40, 0.40), (-0.10, 0.40)]
