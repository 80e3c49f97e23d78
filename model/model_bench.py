#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  model parameters, pump run and model error
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import pump_model
from waveforms import (MeasureError, edge_figures, mean, period_peak_to_peak, plate_swing,
                       read_raw, running_integral, vector)

ROOT = Path(__file__).resolve().parent.parent
STAGE_NODES = ["v0", "v1", "v2", "v3", "vout"]
CORE_PORTS = STAGE_NODES + ["drive1", "drive2", "vss"]
STACKED = (3, 4)
RAMPS = [f"ramp{index}" for index in range(8)]
RAMP_COUNTS = (8, 16, 24, 32, 48, 64, 80, 96)
CLOAD = 20e-12
SUPPLY_OHM = 0.5
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
NGSPICE_MINUTES = 20
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)

# Block runs are repeated at the model's stage levels until its output
# moves by less than SETTLED_V from one pass to the next
PASSES = 6
SETTLED_V = 0.01

# Stand-in for the output of a logic cell
LOGIC_OHM = 1000


class BenchError(Exception):
    pass


# ------------------------------------------------------------------ netlists ---

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    """Ports and element lines of one subcircuit."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for element in lines[start + 1:]:
                if element.split()[0].lower() == ".ends":
                    return ports, body
                body.append(element)
            raise BenchError(f"subcircuit {name} has no .ends")
    raise BenchError(f"subcircuit {name} not found")


def element_nodes(line):
    """Node words of a kit-device, capacitor or resistor line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "cr":
        return words[1:3]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise BenchError(f"element kind of '{words[0]}' not expected in the core")


def stage_of_plate(node):
    match = re.fullmatch(r"xstage(\d)_plate_([ab])", node)
    return (int(match.group(1)), match.group(2)) if match else None


def open_core(netlist_text, ammeters):
    """The extracted core with every inner node as a port.

    With ammeters, the stage-node end of each switch is moved to its own
    port sw_KIND STAGE SIDE (for example sw_n1a), so a bench can put a 0 V
    source between the stage node and the switches of one plate.
    """
    ports, body = subckt_body(netlist_text, "pump_core")
    if ports != CORE_PORTS:
        raise BenchError(f"pump_core ports are {' '.join(ports)}")
    if any(line.split()[0].lower().startswith("xstage") for line in body):
        raise BenchError("pump_core is not the flat extracted netlist")
    inner = set()
    lines = []
    groups = set()
    for line in body:
        words = line.split()
        nodes = element_nodes(line)
        inner.update(node for node in nodes if node not in ports)
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        is_mos = model.endswith("nfet_01v8_lvt") or model.endswith("pfet_01v8")
        if is_mos and ammeters:
            kind = "n" if "nfet" in model else "p"
            ends = (nodes[0], nodes[2])
            plates = [stage_of_plate(end) for end in ends]
            if sum(plate is not None for plate in plates) != 1:
                raise BenchError(f"switch {words[0]} does not join one plate to a stage node")
            stage, side = plates[0] or plates[1]
            stage_end = 1 if plates[0] else 0
            expected = STAGE_NODES[stage - 1] if kind == "n" else STAGE_NODES[stage]
            if ends[stage_end] != expected:
                raise BenchError(f"switch {words[0]} of stage {stage} joins "
                                 f"{ends[stage_end]}, not {expected}")
            words[1 + 2 * stage_end] = f"sw_{kind}{stage}{side}"
            groups.add((kind, stage, side))
            line = " ".join(words)
        lines.append(line)
    for stage in range(1, 5):
        for side in "ab":
            if f"xstage{stage}_plate_{side}" not in inner:
                raise BenchError(f"plate xstage{stage}_plate_{side} not found in pump_core")
            if stage in STACKED and f"xstage{stage}_mid_{side}" not in inner:
                raise BenchError(f"middle node xstage{stage}_mid_{side} not found in pump_core")
            if ammeters:
                for kind in "np":
                    if (kind, stage, side) not in groups:
                        raise BenchError(f"no {kind}-switch on plate {side} of stage {stage}")
    switches = sorted(f"sw_{kind}{stage}{side}" for kind, stage, side in groups)
    all_ports = ports + sorted(inner) + switches
    text = [f".subckt pump_core_open {' '.join(all_ports)}"] + lines + [".ends pump_core_open"]
    return "\n".join(text) + "\n", all_ports


def top_subckt(top_text, name, keep, ports, rename=None):
    """Part of pump_top as a subcircuit: the kept instances and the wire
    loads on their nets, with nets renamed in the instances that are named."""
    _, body = subckt_body(top_text, "pump_top")
    kept, nets = [], set()
    for line in body:
        words = line.split()
        if words[0].lower() in keep:
            for old, new in (rename or {}).get(words[0].lower(), {}).items():
                words = [new if word == old else word for word in words]
            kept.append(" ".join(words))
            nets.update(element_nodes(" ".join(words)))
    missing = set(keep) - {line.split()[0].lower() for line in kept}
    if missing:
        raise BenchError(f"pump_top has no instance {', '.join(sorted(missing))}")
    for line in body:
        words = line.split()
        if words[0][0].lower() == "c" and set(words[1:3]) <= nets | {"vss"}:
            kept.append(" ".join(words))
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + kept + [f".ends {name}"]) + "\n"


# --------------------------------------------------------------------- decks ---

class Bench:
    def __init__(self, environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise BenchError(f"environment variable {error} not set") from None
        except ValueError:
            raise BenchError("SIGNOFF_VDD is not a number") from None
        try:
            self.load = float(environ.get("SIGNOFF_LOAD_UA", "100")) * 1e-6
            self.clock = float(environ.get("SIGNOFF_CLOCK_MHZ", "100")) * 1e6
        except ValueError:
            raise BenchError("SIGNOFF_LOAD_UA or SIGNOFF_CLOCK_MHZ is not a number") from None
        if not (0 <= self.load <= 1e-3 and 1e6 <= self.clock <= 1e9):
            raise BenchError("load or clock out of range")
        self.period = 1 / self.clock
        self.netlist_text = self.netlist.read_text()
        self.top_text = (ROOT / "spice" / "pump_top.spice").read_text()
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def head(self, title):
        return (f"{title}\n* generated by model/model_bench.py\n"
                f".include {self.header}\n.include {self.netlist}\n")

    def run(self, name, deck, raw_names):
        """Run one deck; every raw file that it writes must exist afterwards."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        for raw in raw_names:
            (self.folder / raw).unlink(missing_ok=True)
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                    capture_output=True, text=True,
                                    timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
        except OSError as error:
            raise BenchError(f"{name}: ngspice did not start ({error})") from None
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        errors = [line for line in log.splitlines()
                  if FAILURE.search(line) and not line.lower().startswith("warning")]
        if result.returncode != 0 or errors:
            reason = errors[0] if errors else f"exit code {result.returncode}"
            raise BenchError(f"{name}: ngspice failed: {reason}")
        for raw in raw_names:
            if not (self.folder / raw).exists():
                raise BenchError(f"{name}: {raw} not written")
        return [read_raw(self.folder / raw) for raw in raw_names]

    def transient(self, name, deck, t_stop):
        """Run one transient deck that writes NAME.raw; it must reach t_stop."""
        plot = self.run(name, deck, [f"{name}.raw"])[0][0]
        time = vector(plot, "time")
        if time[-1] < t_stop * 0.999:
            raise BenchError(f"{name}: run ended early")
        return plot, time

    # ------------------------------------------------------- input switch ---
    def input_drop(self):
        """Drop of the input switch against the core's current."""
        deck = self.head("model input switch: drop from vdd to v0 against load") + f"""
vsupply vdd_pin 0 {self.vdd}
rsupply vdd_pin vdd {SUPPLY_OHM}
vdischarge discharge 0 0
xshutdown discharge vdd v0 0 0 0 0 0 shutdown
iload v0 0 0
.control
set filetype=binary
dc iload 0 {max(2 * self.load, 200e-6)} 5u
write model_input.raw v(v0) v(vdd)
.endc
.end
"""
        plot = self.run("model_input", deck, ["model_input.raw"])[0][0]
        current = vector(plot, "i(i-sweep)")
        drop = vector(plot, "v(vdd)") - vector(plot, "v(v0)")
        at_load = float(np.interp(self.load, current.real, drop.real))
        slope = float(np.polyfit(current.real, drop.real, 1)[0])
        if not 0 < slope < 1e5:
            raise BenchError(f"model_input: input switch reads {slope:g} Ohm")
        return {"input_ohm": at_load / self.load if self.load > 0 else slope}

    # ------------------------------------------------------------- header ---
    def header_curve(self):
        """vdrive of the header alone against a DC load, for the first guess."""
        ramps = "\n".join(f"rramp{index} ramp_on ramp{index} {LOGIC_OHM}" for index in range(8))
        deck = self.head("model header: vdrive against a DC load") + f"""
vsupply vdd_pin 0 {self.vdd}
rsupply vdd_pin vdd {SUPPLY_OHM}
vramp   ramp_on 0 {self.vdd}
{ramps}
xsupply {' '.join(RAMPS)} vdd vdrive 0 driver_supply
iload vdrive 0 0
.control
set filetype=binary
dc iload 0 2m 20u
write model_header.raw v(vdrive)
.endc
.end
"""
        plot = self.run("model_header", deck, ["model_header.raw"])[0][0]
        return vector(plot, "i(i-sweep)").real, vector(plot, "v(vdrive)").real

    # ------------------------------------------------------ plate matrix ---
    def bias(self, levels, swing, state):
        """Node voltages of the core with drive1 (state a) or drive2 high."""
        nodes = dict(zip(STAGE_NODES, levels))
        drives = {"drive1": swing if state == "a" else 0.0,
                  "drive2": swing if state == "b" else 0.0}
        nodes.update(drives)
        high = "a" if state == "a" else "b"
        for stage in range(1, 5):
            for side, drive in (("a", "drive1"), ("b", "drive2")):
                plate = levels[stage] if side == high else levels[stage - 1]
                nodes[f"xstage{stage}_plate_{side}"] = plate
                if stage in STACKED:
                    nodes[f"xstage{stage}_mid_{side}"] = (plate + drives[drive]) / 2
        nodes["mid_v2"] = levels[2] / 2
        nodes["mid_v3"] = levels[3] / 2
        return nodes

    @staticmethod
    def discharged_plates(levels):
        """Plates refilled from their stage inputs with both drives low, and
        middle nodes that carry no charge, as a stack started from 0 V has."""
        nodes = {}
        for stage in range(1, 5):
            for side in "ab":
                nodes[f"xstage{stage}_plate_{side}"] = levels[stage - 1]
                if stage in STACKED:
                    nodes[f"xstage{stage}_mid_{side}"] = levels[stage - 1] / 2
        nodes["mid_v2"] = levels[2] / 2
        nodes["mid_v3"] = levels[3] / 2
        return nodes

    def plates(self, levels, swing):
        """Capacitances, plate swing and switch resistance at the stage bias."""
        core, ports = open_core(self.netlist_text, ammeters=False)
        (self.folder / "model_core_open.spice").write_text(core)
        excited = ["drive1", "drive2"]
        for stage in range(1, 5):
            excited += [f"xstage{stage}_plate_a", f"xstage{stage}_plate_b"]
            if stage in STACKED:
                excited += [f"xstage{stage}_mid_a", f"xstage{stage}_mid_b"]
        held = [port for port in ports if port != "vss"]
        results = {}
        for state in "ab":
            nodes = self.bias(levels, swing, state)
            unknown = set(held) - set(nodes)
            for node in unknown:
                raise BenchError(f"no bias for core node {node}")
            sources = "\n".join(f"vb_{node} {node} 0 dc {nodes[node]:.6f} ac 0" for node in held)
            deck = self.head(f"model plates: core capacitance at the stage bias, state {state}")
            deck += f""".include model_core_open.spice
xcore {' '.join('0' if port == 'vss' else port for port in ports)} pump_core_open
{sources}
.control
set filetype=binary
set appendwrite
foreach node {' '.join(excited)}
  alter vb_$node acmag = 1
  ac lin 1 {self.clock:.6g} {self.clock:.6g}
  write model_plates_{state}.raw all
  alter vb_$node acmag = 0
end
.endc
.end
"""
            plots = self.run(f"model_plates_{state}", deck, [f"model_plates_{state}.raw"])[0]
            if len(plots) != len(excited):
                raise BenchError(f"model_plates_{state}: {len(plots)} AC runs for {len(excited)} nodes")
            omega = 2 * math.pi * self.clock
            matrix, conductance = {}, {}
            for column, plot in zip(excited, plots):
                if abs(vector(plot, f"v({column})")[0] - 1) > 1e-6:
                    raise BenchError(f"model_plates_{state}: {column} was not excited")
                for row in held:
                    admittance = -vector(plot, f"i(vb_{row})")[0]
                    matrix[(row, column)] = admittance.imag / omega
                    conductance[(row, column)] = admittance.real
            results[state] = (matrix, conductance)
        return self.plate_parameters(results)

    @staticmethod
    def plate_parameters(results):
        stages = []
        for stage in range(1, 5):
            capacitors, swings, ron_n, ron_p = [], [], [], []
            vin, vout = STAGE_NODES[stage - 1], STAGE_NODES[stage]
            for state, (matrix, conductance) in results.items():
                floating = [f"xstage{stage}_plate_a", f"xstage{stage}_plate_b"]
                for side, drive in (("a", "drive1"), ("b", "drive2")):
                    plate = f"xstage{stage}_plate_{side}"
                    if stage in STACKED:
                        mid = f"xstage{stage}_mid_{side}"
                        upper = -matrix[(plate, mid)]
                        lower = -matrix[(mid, drive)]
                        capacitors.append(upper * lower / (upper + lower))
                        floating.append(mid)
                    else:
                        capacitors.append(-matrix[(plate, drive)])
                steps = plate_swing(matrix, floating, {"drive1": 1.0, "drive2": -1.0})
                swings.append((steps[floating[0]] - steps[floating[1]]) / 2)
                high, low = ("a", "b") if state == "a" else ("b", "a")
                ron_p.append(-1 / conductance[(vout, f"xstage{stage}_plate_{high}")])
                ron_n.append(-1 / conductance[(vin, f"xstage{stage}_plate_{low}")])
            capacitor = float(np.mean(capacitors))
            fraction = float(np.mean(swings))
            if not (capacitor > 0 and 0 < fraction <= 1 and min(ron_n + ron_p) > 0):
                raise BenchError(f"stage {stage}: C {capacitor:g} F, swing fraction "
                                 f"{fraction:g}, switch resistance {min(ron_n + ron_p):g} Ohm")
            stages.append({"c_f": capacitor, "cpar_f": capacitor * (1 / fraction - 1),
                           "ron_n_ohm": float(np.mean(ron_n)), "ron_p_ohm": float(np.mean(ron_p))})
        return stages

    # ---------------------------------------------------------- drive run ---
    def drive(self, levels, swing):
        """Phases, drivers and header on the core held at the stage bias."""
        core, ports = open_core(self.netlist_text, ammeters=True)
        (self.folder / "model_core_switches.spice").write_text(core)
        top = top_subckt(self.top_text, "model_drive_top",
                         ["xphase", "xdrive1", "xdrive2", "xsupply"],
                         ["clock", "run"] + RAMPS + ["vdd", "vdd_header", "drive1", "drive2", "vss"],
                         {"xsupply": {"vdd": "vdd_header"}})
        (self.folder / "model_drive_top.spice").write_text(top)
        # run rises once vdrive has charged its decoupling and the plates.
        # Clocked from a low rail, the drivers load a weak header with the
        # whole plate swings of the held stages, and the rail can stay down.
        period = self.period
        t_run = 60e-9 + 0.3e-9
        t_from = t_run + 3 * period
        t_stop = t_from + 8 * period
        held = "\n".join(f"vh_{node} {node} 0 {level:.6f}" for node, level in zip(STAGE_NODES, levels))
        ammeters = []
        for port in ports:
            match = re.fullmatch(r"sw_([np])(\d)([ab])", port)
            if match:
                kind, stage = match.group(1), int(match.group(2))
                node = STAGE_NODES[stage - 1] if kind == "n" else STAGE_NODES[stage]
                ammeters.append(f"v{port} {node} {port} 0")
        initial = " ".join(f"v({node})={value:.6f}"
                           for node, value in self.discharged_plates(levels).items())
        ramps = "\n".join(f"rramp{index} ramp_on ramp{index} {LOGIC_OHM}" for index in range(8))
        deck = self.head("model drive: phases, drivers and header on the held core") + f"""
.include model_core_switches.spice
.include model_drive_top.spice
vsupply vdd_pin 0 pwl(0 0 10n {self.vdd})
rsupply vdd_pin vdd {SUPPLY_OHM}
vheader vdd vdd_header 0
vclock  clock_pin 0 pulse(0 {self.vdd} 5n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rclock  clock_pin clock 50
vrun    run_pin 0 pwl(0 0 {t_run:.6g} 0 {t_run + 150e-12:.6g} {self.vdd})
rrun    run_pin run {LOGIC_OHM}
vramp   ramp_on 0 pwl(0 0 10n {self.vdd})
{ramps}
xtop clock run {' '.join(RAMPS)} vdd vdd_header drive1 drive2 0 model_drive_top
xcore {' '.join('0' if port == 'vss' else port for port in ports)} pump_core_open
{held}
{chr(10).join(ammeters)}
.ic {initial}
.save v(drive1) v(drive2) v(vdd) v(xtop.vdrive) i(vheader) i(vsupply)
.save {' '.join(f'i(v{port})' for port in ports if port.startswith('sw_'))}
.options method=gear klu
.control
set filetype=binary
* The first step is 5 ps and the largest 20 ps. A first step of 20 ps failed
* to converge at 0.2 ps with the two-stage drivers and the held levels of
* 25 MHz (design notes, section 6.5).
tran 5p {t_stop:.6g} 0 20p uic
write model_drive.raw
.endc
.end
"""
        plot, time = self.transient("model_drive", deck, t_stop)
        currents = {}
        for stage in range(1, 5):
            currents[stage] = {(kind, side): vector(plot, f"i(vsw_{kind}{stage}{side})")
                               for kind in "np" for side in "ab"}
        edges = edge_figures(time, vector(plot, "v(drive1)"), vector(plot, "v(drive2)"),
                             currents, period, t_from, t_stop)
        header_current = mean(time, vector(plot, "i(vheader)"), t_from, t_stop)
        supply_current = -mean(time, vector(plot, "i(vsupply)"), t_from, t_stop)
        vdrive = mean(time, vector(plot, "v(xtop.vdrive)"), t_from, t_stop)
        vdd_node = mean(time, vector(plot, "v(vdd)"), t_from, t_stop)
        stage_currents = [-mean(time, currents[stage][("p", "a")] + currents[stage][("p", "b")],
                                t_from, t_stop) for stage in range(1, 5)]
        if header_current <= 0 or vdrive >= vdd_node:
            raise BenchError("model_drive: header carries no current")

        # The swing within one period of the last stage's output charge about
        # its mean, less the returned charge, is what the output capacitor
        # carries alone. It is kept as a share of a half period's charge.
        delivered = -(currents[4][("p", "a")] + currents[4][("p", "b")])
        output_current = mean(time, delivered, t_from, t_stop)

        # With no load, or a held stack at which the last stage delivers
        # nothing, the share has no meaning and the droop term no weight, so
        # the classic share of 1 is taken and the passes log says so.
        droop_fraction = None
        if output_current > 0:
            charge = running_integral(time, delivered) - output_current * (time - time[0])
            ripple_charge = period_peak_to_peak(time, charge, period, t_from, t_stop)
            droop_charge = ripple_charge - edges["returned"][4]
            droop_fraction = droop_charge / (output_current * period / 2)
        return {
            "swing_v": edges["swing"],
            "crossing": edges["crossing"],
            "reverse_c": [edges["reverse"][stage] for stage in range(1, 5)],
            "returned_c": [edges["returned"][stage] for stage in range(1, 5)],
            "droop_fraction": droop_fraction,
            "header_ohm": (vdd_node - vdrive) / header_current,
            "drive_loss_v": vdrive - edges["swing"],
            "drive_charge_c": (header_current - sum(stage_currents)) * period,
            "phase_charge_c": (supply_current - header_current) * period,
            "held_currents_a": stage_currents,
        }

    # ------------------------------------------------------------ pump run ---
    def pump(self):
        """The whole pump without its logic, at the load, supply and clock."""
        top = top_subckt(self.top_text, "model_pump_top",
                         ["xphase", "xdrive1", "xdrive2", "xsupply", "xcore", "xtubs", "xshutdown"],
                         ["clock", "run", "discharge"] + RAMPS + ["vout", "vdd", "vss"])
        (self.folder / "model_pump_top.spice").write_text(top)
        period = self.period
        t_clock = 25e-9
        t_discharge = t_clock + 5 * period + 0.3e-9
        t_run = t_clock + 6 * period + 0.3e-9
        t_stop = t_run + 300 * period
        t_from = t_stop - 40 * period
        edge = 150e-12
        ramps = []
        for index in range(8):
            rise = t_run + (RAMP_COUNTS[index] - 1) * period
            ramps.append(f"vramp{index} ramp{index}_pin 0 pwl(0 0 {rise:.6g} 0 {rise + edge:.6g} {self.vdd})")
            ramps.append(f"rramp{index} ramp{index}_pin ramp{index} {LOGIC_OHM}")
        deck = self.head("model pump: whole pump without logic into 20 pF and the load") + f"""
.include model_pump_top.spice
vsupply vdd_pin 0 pwl(0 0 20n {self.vdd})
rsupply vdd_pin vdd {SUPPLY_OHM}
vclock  clock_pin 0 pulse(0 {self.vdd} {t_clock:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
rclock  clock_pin clock 50
vdischarge discharge_pin 0 pwl(0 0 20n {self.vdd} {t_discharge:.6g} {self.vdd} {t_discharge + edge:.6g} 0)
rdischarge discharge_pin discharge {LOGIC_OHM}
vrun    run_pin 0 pwl(0 0 {t_run:.6g} 0 {t_run + edge:.6g} {self.vdd})
rrun    run_pin run {LOGIC_OHM}
{chr(10).join(ramps)}
xtop clock run discharge {' '.join(RAMPS)} vout vdd 0 model_pump_top

* The sink fades below 0.3 V, so a discharged output is never pulled negative
cload vout 0 {CLOAD:.6g}
vload vout vout_sink 0
bsink vout_sink 0 i = {self.load:.6g} * min(1, max(0, v(vout_sink) / 0.3))

.save v(vout) v(vdd_pin) i(vsupply) i(vload) v(xtop.v0) v(xtop.v1) v(xtop.v2) v(xtop.v3)
.save v(xtop.vdrive) v(xtop.drive1) v(xtop.drive2)
.options method=gear klu
.control
set filetype=binary
tran 0.5n {t_stop:.6g} uic
write model_pump.raw
.endc
.end
"""
        plot, time = self.transient("model_pump", deck, t_stop)
        vout = vector(plot, "v(vout)")
        fifth = (t_stop - t_from) / 5
        supply = mean(time, -vector(plot, "v(vdd_pin)") * vector(plot, "i(vsupply)"), t_from, t_stop)
        output = mean(time, vout * vector(plot, "i(vload)"), t_from, t_stop)
        figures = {
            "vout_v": mean(time, vout, t_from, t_stop),
            "ripple_mv": 1000 * period_peak_to_peak(time, vout, period, t_from, t_stop),
            "vout_drift_mv": 1000 * abs(mean(time, vout, t_stop - fifth, t_stop)
                                        - mean(time, vout, t_from, t_from + fifth)),
            "supply_mw": 1000 * supply,
            "nodes_v": [mean(time, vector(plot, f"v(xtop.{node})"), t_from, t_stop)
                        for node in STAGE_NODES[:-1]],
            "vdrive_v": mean(time, vector(plot, "v(xtop.vdrive)"), t_from, t_stop),
        }
        edges = edge_figures(time, vector(plot, "v(xtop.drive1)"), vector(plot, "v(xtop.drive2)"),
                             {}, period, t_from, t_stop)
        figures["swing_v"] = edges["swing"]
        figures["crossing"] = edges["crossing"]
        if supply <= 0:
            raise BenchError("model_pump: no supply power")
        figures["efficiency_pct"] = 100 * output / supply
        return figures


# --------------------------------------------------------------- parameters ---

def characterise(bench, log):
    """Block runs at the model's own stage levels, repeated until they settle."""
    parameters = {"vdd": bench.vdd, "clock_hz": bench.clock, "load_a": bench.load,
                  "cload_f": CLOAD, "supply_ohm": SUPPLY_OHM}
    parameters.update(bench.input_drop())

    # First guess: the header's DC drop at the pumped current and ideal
    # transfers. A held stage far from its own level loads the drives with
    # whole plate swings, and a weak header then collapses.
    v0 = bench.vdd - parameters["input_ohm"] * bench.load
    current, vdrive = bench.header_curve()
    swing = float(np.interp(pump_model.STAGES * bench.load, current, vdrive))
    levels = [v0 + stage * bench.vdd for stage in range(5)]
    for stage, values in enumerate(bench.plates(levels, swing), 1):
        fraction = values["c_f"] / (values["c_f"] + values["cpar_f"])
        gain = swing * fraction - bench.load / (2 * bench.clock * values["c_f"])
        levels[stage] = levels[stage - 1] + gain
    previous = None
    for attempt in range(1, PASSES + 1):
        parameters["stages"] = bench.plates(levels, swing)
        drive = bench.drive(levels, swing)
        for stage, reverse, returned in zip(parameters["stages"], drive["reverse_c"],
                                            drive["returned_c"]):
            stage["reverse_c"] = reverse
            stage["returned_c"] = returned
        for key in ("header_ohm", "drive_loss_v", "drive_charge_c", "phase_charge_c"):
            parameters[key] = drive[key]
        parameters["droop_fraction"] = drive["droop_fraction"]
        if drive["droop_fraction"] is None:
            parameters["droop_fraction"] = 1.0
            log.write(f"pass {attempt}: the last stage delivers no charge in the drive run, "
                      f"droop fraction taken as 1\n")
        parameters["crossing"] = drive["crossing"]
        result = pump_model.evaluate(parameters, bench.load, bench.vdd, bench.clock)
        log.write(f"pass {attempt}: levels {' '.join(f'{v:.4f}' for v in levels)} V, "
                  f"swing {drive['swing_v']:.4f} V, model {result['vout_v']:.4f} V, "
                  f"held-core stage currents "
                  f"{' '.join(f'{1e6 * i:.1f}' for i in drive['held_currents_a'])} uA\n")
        levels = result["nodes_v"]
        swing = result["swing_v"]
        gains = np.diff(levels)
        if swing <= 0 or min(gains) <= 0:
            raise BenchError(f"pass {attempt}: the model gives a swing of {swing:.3f} V and "
                             f"stage gains down to {min(gains):.3f} V")
        if previous is not None and abs(result["vout_v"] - previous) < SETTLED_V:
            return parameters, result
        previous = result["vout_v"]
    raise BenchError(f"model output did not settle within {1000 * SETTLED_V:g} mV "
                     f"in {PASSES} passes")


def block_figures(stages):
    """Mean plate parasitic, slowest switch and mean reverse charge."""
    return {
        "cpar_ff": 1e15 * float(np.mean([stage["cpar_f"] for stage in stages])),
        "tau_ns": 1e9 * max(max(stage["ron_n_ohm"], stage["ron_p_ohm"]) * stage["c_f"]
                            for stage in stages),
        "reverse_pc": 1e12 * float(np.mean([stage["reverse_c"] for stage in stages])),
    }


def main():
    try:
        bench = Bench(os.environ)
        with open(bench.folder / "model_passes.log", "w") as log:
            parameters, model = characterise(bench, log)
        with open(bench.folder / "model_parameters.json", "w") as handle:
            json.dump(parameters, handle, indent=2)
        transistors = bench.pump()
    except (BenchError, MeasureError, pump_model.ModelError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    if transistors["ripple_mv"] <= 0:
        print("model bench failed: the pump run shows no ripple", file=sys.stderr)
        return 1
    error_pct = 100 * (model["vout_v"] - transistors["vout_v"]) / transistors["vout_v"]
    eq4_pct = 100 * (model["vout_eq4_v"] - transistors["vout_v"]) / transistors["vout_v"]
    ripple_mv = transistors["ripple_mv"]
    ripple_pct = 100 * (1000 * model["ripple_v"] - ripple_mv) / ripple_mv
    figures = {
        "vout_error_pct": abs(error_pct),
        "vout_model_v": model["vout_v"],
        "vout_v": transistors["vout_v"],
        "vout_eq4_v": model["vout_eq4_v"],
        "vout_eq4_error_pct": abs(eq4_pct),
        "swing_v": model["swing_v"],
        "swing_pct": 100 * model["swing_v"] / bench.vdd,
        **block_figures(parameters["stages"]),
        "crossing_pct": 100 * parameters["crossing"],
        "crossing_pump_pct": 100 * transistors["crossing"],
        "swing_pump_v": transistors["swing_v"],
        "ripple_model_mv": 1000 * model["ripple_v"],
        "ripple_mv": transistors["ripple_mv"],
        "ripple_error_pct": ripple_pct,
        "droop_fraction": parameters["droop_fraction"],
        "vout_drift_mv": transistors["vout_drift_mv"],
        "supply_mw": transistors["supply_mw"],
        "supply_model_mw": 1000 * model["supply_w"],
        "efficiency_pct": transistors["efficiency_pct"],
        "efficiency_model_pct": model["efficiency_pct"],
        "drive_charge_pc": 1e12 * parameters["drive_charge_c"],
        "phase_charge_pc": 1e12 * parameters["phase_charge_c"],
    }
    # Where the model's supply power goes; pumped, driver and generator add up
    # to supply_model_mw, and the header loss is a part of the first two.
    for part, watts in model["breakdown_w"].items():
        figures[f"power_{part}_mw"] = 1000 * watts
    for stage, values in enumerate(parameters["stages"], 1):
        figures[f"c{stage}_pf"] = 1e12 * values["c_f"]
        figures[f"cpar{stage}_ff"] = 1e15 * values["cpar_f"]
        figures[f"reverse{stage}_pc"] = 1e12 * values["reverse_c"]
        figures[f"returned{stage}_pc"] = 1e12 * values["returned_c"]
    for node, model_level, level in zip(STAGE_NODES, model["nodes_v"], transistors["nodes_v"]):
        figures[f"{node}_model_v"] = model_level
        figures[f"{node}_v"] = level
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"model bench failed: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
