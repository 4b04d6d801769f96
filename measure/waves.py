"""Waveform tables written by ngspice wrdata."""

import bisect
import math
import os
import re
import sys


class MeasureError(Exception):
    """A measurement could not be made from the simulated data."""


def log_figure(log, name):
    """The one value that an ngspice log echoes as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not finite")
    return value


def read_table(path, needed=()):
    """Read a wrdata table (single scale, vector names) into columns by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite")
            for name, value in zip(header, values):
                columns[name].append(value)

    time = columns.get(header[0])
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    columns["time"] = time

    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return columns


def sample(time, values, when):
    """Linear interpolation of one waveform at one instant inside the record."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("waveform and time differ in length or are too short")
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect.bisect_left(time, when)
    if time[index] == when or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def average(time, values, start, stop):
    """Time average of a waveform between two instants, by the trapezoid rule."""
    if not start < stop:
        raise MeasureError(f"empty averaging window {start:.4g} to {stop:.4g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s exceeds the record")
    points = [(start, sample(time, values, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += list(zip(time[first:last], values[first:last]))
    points.append((stop, sample(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def run_folder():
    """Folder of the current run, as set by signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(error):
    print(f"measure failed: {error}", file=sys.stderr, flush=True)
    sys.exit(1)
