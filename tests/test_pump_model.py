# ----------------------------------------------------------------------------
# test_pump_model.py  stage-gain model against a hand-worked case
# ----------------------------------------------------------------------------

import copy
import json
import math
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import pump_model  # noqa: E402

# ----------------------------------------------------------- hand-worked case ---
# Header: 4 x 100 uA through 250 Ohm, so vdrive = 1.8 - 0.1 = 1.7 V = swing.
# Input switch: 400 Ohm x 100 uA, so v0 = 1.76 V.
# Stage: C = 2.5 pF, Cpar = 0.1 pF, so the plate swings 1.7 x 2.5 / 2.6 =
# 1.634615 V. Droop 100 uA / (2 x 100 MHz x 2.5 pF) = 0.2 V, reverse charge
# 0.05 pC / 2.5 pF = 0.02 V, and 20 Ohm switches settle fully (tau 50 ps).
# Gain 1.414615 V, so vout = 1.76 + 4 x 1.414615 = 7.418462 V.
# Eq. 4: 1.634615 - 100 uA x (4000 + 40) Ohm = 1.230615 V a stage, 6.682462 V.
# Ripple: a dip of 0.1 pC / 20 pF = 5 mV and a droop of 0.3 x 100 uA x 5 ns
# / 20 pF = 7.5 mV, 12.5 mV in all. Supply 500 uA, 0.9 mW.

STAGE = {"c_f": 2.5e-12, "cpar_f": 0.1e-12, "ron_n_ohm": 20.0, "ron_p_ohm": 20.0,
         "reverse_c": 0.05e-12, "returned_c": 0.1e-12}
CASE = {"vdd": 1.8, "clock_hz": 100e6, "cload_f": 20e-12, "supply_ohm": 0.0,
        "input_ohm": 400.0, "header_ohm": 250.0, "drive_loss_v": 0.0,
        "drive_charge_c": 0.0, "phase_charge_c": 0.0, "droop_fraction": 0.3,
        "stages": [dict(STAGE) for _ in range(4)]}


def evaluate(parameters=CASE, load=100e-6, **keywords):
    return pump_model.evaluate(parameters, load, **keywords)


def test_hand_worked_case():
    result = evaluate()
    assert result["swing_v"] == pytest.approx(1.7, abs=1e-9)
    assert result["nodes_v"][0] == pytest.approx(1.76, abs=1e-9)
    assert result["vout_v"] == pytest.approx(7.418462, abs=1e-5)
    assert result["vout_eq4_v"] == pytest.approx(6.682462, abs=1e-5)
    assert result["ripple_v"] == pytest.approx(12.5e-3, rel=1e-6)
    assert result["supply_w"] == pytest.approx(0.9e-3, rel=1e-9)
    assert result["efficiency_pct"] == pytest.approx(100 * 7.418462e-4 / 0.9e-3, rel=1e-5)


def test_stage_nodes_step_by_the_gain():
    nodes = evaluate()["nodes_v"]
    steps = [upper - lower for lower, upper in zip(nodes, nodes[1:])]
    assert steps == pytest.approx([1.414615] * 4, abs=1e-5)


def test_factor_of_two_in_capacitance_clock_and_load():
    base = evaluate()["vout_v"]
    doubled = copy.deepcopy(CASE)
    for stage in doubled["stages"]:
        stage["c_f"] *= 2
        stage["cpar_f"] *= 2
    # droop and reverse loss halve: 4 x (0.1 + 0.01) V more
    assert evaluate(doubled)["vout_v"] - base == pytest.approx(0.44, abs=1e-4)
    # droop halves at twice the clock
    assert evaluate(clock=200e6)["vout_v"] - base == pytest.approx(0.4, abs=1e-4)
    # twice the load: droop, input drop and header drop all double
    expected = 7.418462 - 0.04 - 4 * (0.2 + 0.1 * 2.5 / 2.6)
    assert evaluate(load=200e-6)["vout_v"] == pytest.approx(expected, abs=1e-5)


def test_reverse_charge_lowers_the_output():
    returned = copy.deepcopy(CASE)
    for stage in returned["stages"]:
        stage["reverse_c"] = 0.1e-12
    assert evaluate(returned)["vout_v"] == pytest.approx(7.418462 - 4 * 0.02, abs=1e-5)


def test_ripple_follows_the_last_stage_and_the_load():
    returned = copy.deepcopy(CASE)
    returned["stages"][3]["returned_c"] = 0.2e-12
    assert evaluate(returned)["ripple_v"] == pytest.approx(17.5e-3, rel=1e-6)
    # only the last stage draws on the output
    inner = copy.deepcopy(CASE)
    inner["stages"][0]["returned_c"] = 0.2e-12
    assert evaluate(inner)["ripple_v"] == pytest.approx(12.5e-3, rel=1e-6)
    # the droop doubles with the load and halves with the clock
    assert evaluate(load=200e-6)["ripple_v"] == pytest.approx(20e-3, rel=1e-6)
    assert evaluate(clock=200e6)["ripple_v"] == pytest.approx(8.75e-3, rel=1e-6)
    assert evaluate(dict(CASE, droop_fraction=0.6))["ripple_v"] == pytest.approx(20e-3, rel=1e-6)
    assert evaluate(dict(CASE, cload_f=40e-12))["ripple_v"] == pytest.approx(6.25e-3, rel=1e-6)


def test_drive_and_phase_charge_load_the_header_and_supply():
    loaded = dict(CASE, drive_charge_c=1e-12, phase_charge_c=0.5e-12, supply_ohm=1.0)
    result = evaluate(loaded)
    # header 400 + 100 uA, supply 100 + 500 + 50 uA
    assert result["swing_v"] == pytest.approx(1.8 - 650e-6 - 250 * 500e-6, abs=1e-9)
    assert result["supply_w"] == pytest.approx(1.8 * 650e-6, rel=1e-9)


def test_power_breakdown_adds_up_to_the_supply():
    loaded = dict(CASE, drive_charge_c=4e-12, phase_charge_c=0.2e-12)
    result = evaluate(loaded)
    parts = result["breakdown_w"]
    # 5 x 100 uA, 4 pC and 0.2 pC at 100 MHz, all at 1.8 V; header
    # 400 + 400 uA through 250 Ohm.
    assert parts["pumped"] == pytest.approx(0.9e-3, rel=1e-9)
    assert parts["driver"] == pytest.approx(0.72e-3, rel=1e-9)
    assert parts["generator"] == pytest.approx(0.036e-3, rel=1e-9)
    assert parts["header_loss"] == pytest.approx(250 * 800e-6 ** 2, rel=1e-9)
    total = parts["pumped"] + parts["driver"] + parts["generator"]
    assert total == pytest.approx(result["supply_w"], rel=1e-9)


def test_settling_factor():
    # equal time constants give coth(T / (4 tau))
    assert pump_model.settling_factor(10e-9, 2.5e-9, 2.5e-9) == pytest.approx(
        1 / math.tanh(1), rel=1e-9)
    # a switch that settles at once leaves the other one's 1 / (1 - e^-b)
    assert pump_model.settling_factor(10e-9, 1e-15, 2.5e-9) == pytest.approx(
        1 / (1 - math.exp(-2)), rel=1e-9)
    assert pump_model.settling_factor(10e-9, 1e-9, 3e-9) == pytest.approx(
        pump_model.settling_factor(10e-9, 3e-9, 1e-9), rel=1e-12)


def test_slow_switches_lower_the_output():
    slow = copy.deepcopy(CASE)
    for stage in slow["stages"]:
        stage["ron_n_ohm"] = stage["ron_p_ohm"] = 1000.0    # tau 2.5 ns
    drop = 4 * 0.2 * (1 / math.tanh(1) - 1)
    assert evaluate(slow)["vout_v"] == pytest.approx(7.418462 - drop, abs=1e-5)


# ------------------------------------------------------------------ failures ---

@pytest.mark.parametrize("key", ["vdd", "clock_hz", "cload_f", "input_ohm", "header_ohm",
                                 "supply_ohm", "drive_loss_v", "drive_charge_c",
                                 "phase_charge_c", "droop_fraction", "stages"])
def test_missing_parameter_fails(key):
    broken = copy.deepcopy(CASE)
    del broken[key]
    with pytest.raises(pump_model.ModelError, match=key):
        evaluate(broken)


@pytest.mark.parametrize("key", ["c_f", "cpar_f", "ron_n_ohm", "ron_p_ohm", "reverse_c",
                                 "returned_c"])
def test_missing_stage_parameter_fails(key):
    broken = copy.deepcopy(CASE)
    del broken["stages"][2][key]
    with pytest.raises(pump_model.ModelError, match=f"{key} missing of stage 3"):
        evaluate(broken)


@pytest.mark.parametrize("value", ["3p", None, float("nan"), float("inf"), True, -1e-12, 0.0])
def test_garbled_capacitance_fails(value):
    broken = copy.deepcopy(CASE)
    broken["stages"][0]["c_f"] = value
    with pytest.raises(pump_model.ModelError, match="c_f of stage 1"):
        evaluate(broken)


def test_negative_ripple_parameters_fail():
    with pytest.raises(pump_model.ModelError, match="droop_fraction is negative"):
        evaluate(dict(CASE, droop_fraction=-0.1))
    broken = copy.deepcopy(CASE)
    broken["stages"][3]["returned_c"] = -1e-15
    with pytest.raises(pump_model.ModelError, match="returned_c of stage 4 is negative"):
        evaluate(broken)


def test_wrong_stage_count_fails():
    broken = copy.deepcopy(CASE)
    broken["stages"].pop()
    with pytest.raises(pump_model.ModelError, match="4 stages"):
        evaluate(broken)


def test_command_line(tmp_path):
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps(CASE))
    script = ROOT / "model" / "pump_model.py"
    result = subprocess.run([sys.executable, str(script), str(parameters)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vout_model_v = 7.41846" in result.stdout
    parameters.write_text("{\"vdd\": 1.8,")
    result = subprocess.run([sys.executable, str(script), str(parameters)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "pump_model:" in result.stderr
