import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_parameters  # noqa: E402
import model_fit  # noqa: E402
from drain_model import BenchError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_fit")


def case(name):
    return os.path.join(CASES, name)


def read_case(name):
    with open(case(name)) as handle:
        return handle.read()


# Transistor output

def test_figures_read_from_log():
    values = model_fit.read_figures(read_case("core_ok.log"), model_fit.TRANSISTOR_FIGURES, "core_ok.log")
    assert values == pytest.approx({"vout_mv": 380.7012, "vmid_mv": 201.1223, "settle_mv": -0.0013,
                                    "pce_pct": 54.163661364})


@pytest.mark.parametrize("name", ["core_missing.log", "core_garbled.log"])
def test_bad_log_fails(name):
    with pytest.raises(BenchError):
        model_fit.read_figures(read_case(name), model_fit.TRANSISTOR_FIGURES, name)


def test_not_a_number_fails():
    with pytest.raises(BenchError):
        model_fit.read_figures("vout_mv = nan\n", ["vout_mv"], "text")


# Error figure

def test_error_known_answer():
    assert model_fit.error_pct([110.0, 380.0, 450.0], [100.0, 400.0, 500.0]) == pytest.approx(10.0)
    assert model_fit.error_pct([90.0], [100.0]) == pytest.approx(10.0)
    assert model_fit.error_pct([200.0], [100.0]) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistors", [([], []), ([100.0], [100.0, 200.0]), ([100.0], [0.0]),
                                                ([100.0], [-50.0])])
def test_error_refuses_bad_pairs(model, transistors):
    with pytest.raises(BenchError):
        model_fit.error_pct(model, transistors)


# Points

def test_default_points_are_the_codes():
    points, tstop = model_fit.points_from_environment({})
    assert points == [(0.75e6, 0.2), (1.5e6, 0.2), (3.0e6, 0.2)]
    assert tstop == pytest.approx(1e-3)
    assert [model_fit.label(load) for load, _ in points] == ["075", "150", "300"]


def test_points_from_parameters():
    points, tstop = model_fit.points_from_environment({"SIGNOFF_LOAD": "1e4", "SIGNOFF_AMPLITUDE": "0.15",
                                                       "SIGNOFF_TSTOP": "2e-3"})
    assert points == [(1e4, 0.15)]
    assert tstop == pytest.approx(2e-3)
    assert model_fit.label(1e4) == "10k"


@pytest.mark.parametrize("environment", [{"SIGNOFF_LOAD": "1.5meg"}, {"SIGNOFF_AMPLITUDE": "-0.2"},
                                         {"SIGNOFF_LOAD": "0"}])
def test_bad_points_fail(environment):
    with pytest.raises(BenchError):
        model_fit.points_from_environment(environment)


# Netlist reading

def test_capacitors_by_pair():
    units, plain = fit_parameters.capacitors(case("core_units.spice"))
    assert units[frozenset(("cell1_p", "rf_p"))] == {(30.0, 30.0): 3.0}
    assert units[frozenset(("cell1_n", "rf_n"))] == {(30.0, 30.0): 2.0}
    assert units[frozenset(("cell2_p", "rf_p"))] == {(10.0, 10.0): 1.0}
    assert plain[frozenset(("cell1_n", "rf_n"))] == pytest.approx(9.1289e-13)
    assert plain[frozenset(("cell1_p", "rf_p"))] == pytest.approx(1e-13)


def test_wells_of_the_design():
    junctions = fit_parameters.wells_junctions()
    assert [(name, anode, cathode) for name, anode, cathode, _, _, _ in junctions] == [
        ("xwell1", "vss", "vmid"), ("xdeep1", "vss", "vmid"), ("xdeep2", "vss", "vout"),
        ("xnwell1p", "vss", "cell1_p"), ("xnwell1n", "vss", "cell1_n"), ("xnwell2p", "vss", "cell2_p"),
        ("xnwell2n", "vss", "cell2_n")]
    assert junctions[0][4] == pytest.approx(472.8)
    assert junctions[3][4] == pytest.approx(21.21) and junctions[3][5] == pytest.approx(20.28)


@pytest.mark.parametrize("name", ["wells_stray_net.spice", "wells_input_to_vmid.spice"])
def test_wells_the_model_cannot_place_fail(name):
    with pytest.raises(BenchError):
        fit_parameters.wells_junctions(case(name))


# Instances by port name

def test_ports_across_a_continuation():
    assert fit_parameters.subcircuit_ports(case("core_continued.spice"), "rectifier_core") == [
        "rf_p", "rf_n", "vmid", "vout", "vss", "cell1_p", "cell1_n", "cell2_p", "cell2_n"]
    assert fit_parameters.instance("Xcore", "rectifier_core", ["rf_p", "vss", "vout"]) == "Xcore rf_p 0 vout rectifier_core"


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError):
        fit_parameters.subcircuit_ports(case("core_continued.spice"), "rectifier_wells")


def test_wells_port_missing_from_core_fails(monkeypatch):
    monkeypatch.setattr(fit_parameters, "WELLS", case("wells_more_ports.spice"))
    with pytest.raises(BenchError):
        fit_parameters.core_instances(case("core_rc.spice"))


# Capacitances from AC runs

def test_parasitic_known_answer():
    assert fit_parameters.parasitic(20e-12, 1.025, "cell1_p") == pytest.approx(0.5e-12)
    for bad in (0.97, 2.5):
        with pytest.raises(BenchError):
            fit_parameters.parasitic(20e-12, bad, "cell1_p")


def need_ngspice():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is missing")


def test_input_parasitic_ignores_conduction(tmp_path, monkeypatch):
    # 300 kOhm beside 20 pF at 100 kHz, where the real part of the ratio read 1.9 pF for 0.5 pF
    need_ngspice()
    monkeypatch.setattr(fit_parameters, "WELLS", case("wells_rc.spice"))
    inverse = fit_parameters.input_admittance(case("header_empty.spice"), case("core_rc.spice"), str(tmp_path))
    parasitic = {node: fit_parameters.parasitic(20e-12, value, node) for node, value in inverse.items()}
    assert parasitic["cell1_p"] == pytest.approx(0.5e-12, rel=1e-3)
    assert parasitic["cell1_n"] == pytest.approx(0.5e-12, rel=1e-3)
    assert parasitic["cell2_p"] == pytest.approx(1.0e-12, rel=1e-3)
    assert parasitic["cell2_n"] == pytest.approx(1.0e-12, rel=1e-3)


def test_node_capacitance_holds_the_inputs(tmp_path, monkeypatch):
    # with cell 2's inputs free, their leaks would hang about 2.5 pF of coupling on vmid
    need_ngspice()
    monkeypatch.setattr(fit_parameters, "WELLS", case("wells_rc.spice"))
    values = fit_parameters.node_capacitance(case("header_empty.spice"), case("core_rc.spice"), str(tmp_path))
    assert values["vmid_capacitance"] == pytest.approx(11e-12, rel=1e-3)
    assert values["vout_capacitance"] == pytest.approx(0.5e-12, rel=1e-3)


# The model in Icarus

def run_model(tmp_path, parameters, points):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog or vvp is missing")
    return model_fit.run_model(points, parameters, str(tmp_path))


def test_model_follows_its_load(tmp_path):
    loads = [47e3, 0.75e6, 1.5e6, 3.0e6, 20e6]
    points = [(load, 0.2) for load in loads] + [(1.5e6, 0.0), (1e30, 0.2)]
    results = run_model(tmp_path, case("params_known.txt"), points)
    outputs = [vout for vout, _ in results[:5]] + [results[6][0]]
    assert all(lower < upper for lower, upper in zip(outputs, outputs[1:]))
    assert 300.0 < outputs[2] < 450.0
    for vout, vmid in results[1:4]:
        assert 0.35 < vmid / vout < 0.65
    assert results[5] == (0.0, 0.0)


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_short.txt", "no_such_file.txt"])
def test_model_refuses_bad_parameters(tmp_path, name):
    with pytest.raises(BenchError):
        run_model(tmp_path, case(name), [(1.5e6, 0.2)])


def test_model_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_fit.py")], env=environment,
                         capture_output=True, text=True)
    assert run.returncode != 0
