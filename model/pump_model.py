#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_model.py  stage-gain model of the four-stage pump
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys

STAGES = 4
STAGE_KEYS = ("c_f", "cpar_f", "ron_n_ohm", "ron_p_ohm", "reverse_c", "returned_c")
POSITIVE_KEYS = ("vdd", "clock_hz", "cload_f", "input_ohm", "header_ohm")
SIGNED_KEYS = ("supply_ohm", "drive_loss_v", "drive_charge_c", "phase_charge_c",
               "droop_fraction")


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- parameters ---

def read_number(source, key, where, positive):
    if key not in source:
        raise ModelError(f"parameter {key} missing{where}")
    value = source[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {key}{where} is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"parameter {key}{where} must be above zero: {value!r}")
    return float(value)


def check(parameters):
    """Parameters as floats, or ModelError naming the first missing or bad one."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table")
    checked = {key: read_number(parameters, key, "", True) for key in POSITIVE_KEYS}
    checked.update({key: read_number(parameters, key, "", False) for key in SIGNED_KEYS})
    for key in ("supply_ohm", "droop_fraction"):
        if checked[key] < 0:
            raise ModelError(f"parameter {key} is negative")
    stages = parameters.get("stages")
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise ModelError(f"parameter stages must list {STAGES} stages")
    checked["stages"] = []
    for number, stage in enumerate(stages, 1):
        if not isinstance(stage, dict):
            raise ModelError(f"stage {number} is not a table")
        where = f" of stage {number}"
        values = {key: read_number(stage, key, where, key in ("c_f", "ron_n_ohm", "ron_p_ohm"))
                  for key in STAGE_KEYS}
        for key in ("cpar_f", "returned_c"):
            if values[key] < 0:
                raise ModelError(f"parameter {key}{where} is negative")
        checked["stages"].append(values)
    return checked


# ------------------------------------------------------------------ equations ---

def settling_factor(period, tau_n, tau_p):
    """Rout over its settled value 1/(2fC).

    A plate that refills through tau_n and delivers through tau_p, each for
    half a period, moves (1 - e^-a)(1 - e^-b) / (1 - e^-(a + b)) of the
    settled charge, with a = T / (2 tau_n) and b = T / (2 tau_p). For equal
    time constants this is tanh(T / (4 tau)).
    """
    a = period / (2 * tau_n)
    b = period / (2 * tau_p)
    return -math.expm1(-a - b) / (math.expm1(-a) * math.expm1(-b))


def drive_swing(parameters, load, vdd, clock):
    """Plate swing, supply node, supply and header current at a load and clock.

    The header carries the charge that every stage passes through its
    plates and, each period, the drivers' own charge.
    """
    header = STAGES * load + clock * parameters["drive_charge_c"]
    supply = load + header + clock * parameters["phase_charge_c"]
    vdd_node = vdd - parameters["supply_ohm"] * supply
    vdrive = vdd_node - parameters["header_ohm"] * header
    return vdrive - parameters["drive_loss_v"], vdd_node, supply, header


def stage_gain(stage, swing, load, clock):
    """dV = Vswing C / (C + Cpar) - Rout Iout - Qrev / C, settled form."""
    c = stage["c_f"]
    period = 1 / clock
    settle = settling_factor(period, stage["ron_n_ohm"] * c, stage["ron_p_ohm"] * c)
    rout = settle / (2 * clock * c)
    return swing * c / (c + stage["cpar_f"]) - rout * load - stage["reverse_c"] / c


def stage_gain_eq4(stage, swing, load, clock):
    """The specification's form read literally: Rout = 1/(f C) + Ron, with
    Ron the two switches that the charge of one plate passes."""
    c = stage["c_f"]
    rout = 1 / (clock * c) + stage["ron_n_ohm"] + stage["ron_p_ohm"]
    return swing * c / (c + stage["cpar_f"]) - rout * load


def output_ripple(parameters, load, clock):
    """Peak-to-peak of the output within one period: dip plus droop.

    At each crossing the last stage draws its returned charge from the output
    before it delivers, which makes the dip. Between the crossings the output
    capacitor carries the droop fraction of the load's charge of a half
    period by itself, a fraction of 1 for a transfer that ends at the edge.
    The droop leads into the dip, so the two add.
    """
    c_out = parameters["cload_f"]
    dip = parameters["stages"][-1]["returned_c"] / c_out
    droop = parameters["droop_fraction"] * load / (2 * clock) / c_out
    return dip + droop


def power_breakdown(parameters, load, vdd, clock, header):
    """Supply power by where its charge goes; the first three add up to it.

    pumped: the load's charge through the input switch and each stage's
    plates, (1 + STAGES) I; driver: the charge that the drivers and the
    core's parasitics take each period besides it; generator: the phase
    generator's charge each period. The header loss, Rh Ih^2, is the part of
    the first two that the header drops on the way.
    """
    return {
        "pumped": vdd * (1 + STAGES) * load,
        "driver": vdd * clock * parameters["drive_charge_c"],
        "generator": vdd * clock * parameters["phase_charge_c"],
        "header_loss": parameters["header_ohm"] * header ** 2,
    }


def evaluate(parameters, load, vdd=None, clock=None):
    """Output, stage nodes, ripple and power of the pump."""
    checked = check(parameters)
    vdd = checked["vdd"] if vdd is None else vdd
    clock = checked["clock_hz"] if clock is None else clock
    if load < 0 or vdd <= 0 or clock <= 0:
        raise ModelError("load, supply and clock must be positive")
    stages = checked["stages"]

    swing, vdd_node, supply, header = drive_swing(checked, load, vdd, clock)
    v0 = vdd_node - checked["input_ohm"] * load
    nodes = [v0]
    for stage in stages:
        nodes.append(nodes[-1] + stage_gain(stage, swing, load, clock))
    vout_eq4 = v0 + sum(stage_gain_eq4(stage, swing, load, clock) for stage in stages)

    ripple = output_ripple(checked, load, clock)

    supply_w = vdd * supply
    if supply_w <= 0 and load > 0:
        raise ModelError(f"the parameters give a supply power of {supply_w:g} W")
    return {
        "vout_v": nodes[-1],
        "vout_eq4_v": vout_eq4,
        "nodes_v": nodes,
        "swing_v": swing,
        "ripple_v": ripple,
        "supply_w": supply_w,
        "breakdown_w": power_breakdown(checked, load, vdd, clock, header),
        "efficiency_pct": 100 * nodes[-1] * load / supply_w if load > 0 else 0.0,
    }


# ---------------------------------------------------------------- command line ---

def main(argv=None):
    parser = argparse.ArgumentParser(description="Output of the pump model.")
    parser.add_argument("parameters", help="JSON file written by model/model_bench.py")
    parser.add_argument("--load-ua", type=float, default=100)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--clock-mhz", type=float)
    args = parser.parse_args(argv)
    try:
        with open(args.parameters) as handle:
            parameters = json.load(handle)
        clock = None if args.clock_mhz is None else args.clock_mhz * 1e6
        result = evaluate(parameters, args.load_ua * 1e-6, args.vdd, clock)
    except (OSError, ValueError) as error:
        print(f"pump_model: {error}", file=sys.stderr)
        return 1
    print(f"vout_model_v = {result['vout_v']:.6g}")
    print(f"vout_eq4_v = {result['vout_eq4_v']:.6g}")
    print(f"swing_v = {result['swing_v']:.6g}")
    print(f"ripple_model_mv = {1000 * result['ripple_v']:.6g}")
    print(f"efficiency_model_pct = {result['efficiency_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
