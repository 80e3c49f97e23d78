# ----------------------------------------------------------------------------
# waveforms.py  ngspice raw files and the model's block figures
# ----------------------------------------------------------------------------

import re

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------ raw files ---

def read_raw(path):
    """Every plot of a binary ngspice raw file, as a list of dicts of arrays."""
    with open(path, "rb") as handle:
        blob = handle.read()
    plots = []
    position = 0
    while position < len(blob):
        marker = blob.find(b"Binary:\n", position)
        if marker < 0:
            if blob[position:].strip():
                raise MeasureError(f"{path}: text after the last plot")
            break
        header = blob[position:marker].decode("latin-1")
        fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
            flags = fields["Flags"].split()
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: garbled plot header ({error})") from None
        names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("Variables:", 1)[-1],
                           re.MULTILINE)
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} variable names for {count} variables")
        complex_data = "complex" in flags
        width = 16 if complex_data else 8
        start = marker + len(b"Binary:\n")
        stop = start + width * count * points
        if stop > len(blob):
            raise MeasureError(f"{path}: plot '{fields.get('Plotname', '')}' is cut short")
        data = np.frombuffer(blob[start:stop], dtype="<f8")
        if complex_data:
            data = data.reshape(points, count, 2)
            data = data[:, :, 0] + 1j * data[:, :, 1]
        else:
            data = data.reshape(points, count)
        plots.append({"name": fields.get("Plotname", "").strip(),
                      "vectors": {name.lower(): data[:, index] for index, name in enumerate(names)}})
        position = stop
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def vector(plot, name):
    try:
        return plot["vectors"][name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} missing from plot '{plot['name']}'") from None


# ----------------------------------------------------------------- waveforms ---

def _check_window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is out of order")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")


def _clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    return t, v


def integral(time, values, start, stop):
    """Trapezoidal integral of a piecewise-linear waveform over a window."""
    _check_window(time, start, stop)
    return float(running_integral(*_clip(time, values, start, stop))[-1])


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def peak_to_peak(time, values, start, stop):
    _check_window(time, start, stop)
    t, v = _clip(time, values, start, stop)
    return float(v.max() - v.min())


def period_peak_to_peak(time, values, period, start, stop):
    """Largest peak-to-peak within one period, periods counted from start.

    A part period left at the end of the window is not used.
    """
    _check_window(time, start, stop)
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not above zero")
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than one "
                           f"period of {period:g} s")
    return max(peak_to_peak(time, values, start + index * period,
                            min(start + (index + 1) * period, stop))
               for index in range(count))


def running_integral(time, values):
    """Trapezoidal integral from the first point to every point."""
    steps = (values[1:] + values[:-1]) * np.diff(time) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def crossings(time, first, second):
    """Times where first - second changes sign, and +1 where first rises past second."""
    gap = first - second
    index = np.nonzero(np.sign(gap[1:]) * np.sign(gap[:-1]) < 0)[0]
    fraction = gap[index] / (gap[index] - gap[index + 1])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, np.sign(gap[index + 1])


# ----------------------------------------------------------- drive and switch ---
# Each plate is settled at the end of its half period, so the figures of an
# edge are taken over the half period that begins a tenth of a period ahead
# of the crossing of the two drives. The swing is the step of the drives
# between those settled points. The reverse charge of a stage is what its
# rising plate pushes back into the stage input and what its falling plate
# draws back from the stage output; the other two flows of the edge are
# undone by the refill and the transfer that follow, so they cost no output.
# They do move the output for a while, though. The returned charge of a stage
# is the most that its two output switches together have drawn from the
# stage output at any time in the half period, counted from its start, which
# is the charge behind the dip of the output at each edge.

def edge_figures(time, drive1, drive2, switch_currents, period, start, stop):
    """Swing, crossing level and reverse charge per edge of each stage.

    switch_currents[stage][(kind, side)] is the current from the stage node
    through the switch into the plate, kind "n" (input switch) or "p"
    (output switch), side "a" (plate on drive1) or "b" (plate on drive2).
    """
    _check_window(time, start, stop)
    lead = period / 10
    times, senses = crossings(time, drive1, drive2)
    chosen = (times - lead >= start) & (times - lead + period / 2 <= stop)
    times, senses = times[chosen], senses[chosen]
    if len(times) < 4:
        raise MeasureError(f"{len(times)} drive crossings in the window, at least 4 needed")
    if np.any(np.abs(np.diff(times) - period / 2) > period / 5):
        raise MeasureError("drive crossings are not half a period apart")
    if np.any(senses[1:] == senses[:-1]):
        raise MeasureError("drive crossings do not alternate")

    highs, lows, levels, reverse, returned = [], [], [], {}, {}
    for crossing, sense in zip(times, senses):
        before = crossing - lead
        rising, falling = (drive1, drive2) if sense > 0 else (drive2, drive1)
        highs.append(np.interp(before, time, falling))
        lows.append(np.interp(before, time, rising))
        levels.append(np.interp(crossing, time, drive1))
        rise_side, fall_side = ("a", "b") if sense > 0 else ("b", "a")
        for stage, currents in switch_currents.items():
            pushed = -integral(time, currents[("n", rise_side)], before, before + period / 2)
            drawn = integral(time, currents[("p", fall_side)], before, before + period / 2)
            reverse.setdefault(stage, []).append(pushed + drawn)
            t, output = _clip(time, currents[("p", "a")] + currents[("p", "b")],
                              before, before + period / 2)
            returned.setdefault(stage, []).append(float(running_integral(t, output).max()))
    high, low = float(np.mean(highs)), float(np.mean(lows))
    swing = high - low
    if swing <= 0:
        raise MeasureError("drives do not swing")
    return {"swing": swing, "high": high, "low": low,
            "crossing": (float(np.mean(levels)) - low) / swing,
            "edges": len(times),
            "reverse": {stage: float(np.mean(values)) for stage, values in reverse.items()},
            "returned": {stage: float(np.mean(values)) for stage, values in returned.items()}}


# --------------------------------------------------------------- plate swing ---

def plate_swing(matrix, floating, drives):
    """Step of each floating node for drive steps, from C[i][j] = dQi/dVj.

    matrix maps (row, column) node pairs to capacitance; nodes that are
    neither floating nor driven stay still.
    """
    try:
        left = np.array([[matrix[(row, column)] for column in floating] for row in floating])
        right = np.array([sum(matrix[(row, node)] * step for node, step in drives.items())
                          for row in floating])
    except KeyError as error:
        raise MeasureError(f"capacitance {error} not measured") from None
    steps = np.linalg.solve(left, -right)
    return dict(zip(floating, steps))
