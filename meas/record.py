import math
import os
import re
import subprocess
import sys

import numpy as np

HOLD_DELAY = 40e-9
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasError(Exception):
    pass


def read_table(path, columns, rising=True):
    """Read a wrdata table (one scale column, header of vector names) into named arrays.

    With rising, the first of the columns is a scale and must not fall.
    """
    if not os.path.isfile(path):
        raise MeasError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasError(f"{path}:{number}: not a number: {line.strip()}")
    if not header:
        raise MeasError(f"{path}: empty file")
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if len(data) < 2:
        raise MeasError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: non-finite value")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasError(f"{path}: no column {name} (has {' '.join(header)})")
        table[name] = data[:, header.index(name)]
    if rising and np.any(np.diff(table[columns[0]]) < 0):
        raise MeasError(f"{path}: scale column {columns[0]} is not sorted")
    return table


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, instants):
    instants = np.atleast_1d(instants)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasError("sample instant outside the simulated time")
    return np.interp(instants, time, value)


def hold_starts(table, vdd, after=0.0):
    """Rising crossings of phi2 through vdd/2, each followed by a full 40 ns in the record."""
    starts = crossings(table["time"], table["phi2"], vdd / 2, rising=True)
    starts = starts[starts >= after]
    return starts[starts + HOLD_DELAY <= table["time"][-1]]


def held(table, vdd, after=0.0):
    """Held differential outputs at hold start + 40 ns, with the sampled inputs.

    The input is taken where phi1e falls before each hold start, the instant at which the top
    plate opens and the charge on Cs is frozen.
    """
    starts = hold_starts(table, vdd, after)
    if len(starts) == 0:
        raise MeasError("no hold start in the record")
    opens = crossings(table["time"], table["phi1e"], vdd / 2, rising=False)
    sampled = []
    for start in starts:
        before = opens[opens < start]
        if len(before) == 0:
            raise MeasError(f"no phi1e fall before the hold start at {start:.4g} s")
        sampled.append(before[-1])
    sampled = np.array(sampled)
    return {
        "start": starts,
        "vod": at(table["time"], table["vod"], starts + HOLD_DELAY),
        "vid": at(table["time"], table["vid"], sampled),
        "sampled_at": sampled,
    }


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasError(f"SIGNOFF_VDD is not a number: {text}")
    if not 1.0 < vdd < 2.5:
        raise MeasError(f"SIGNOFF_VDD out of range: {vdd}")
    return vdd


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("SIGNOFF_DIR is not set")
    return folder


def command_inputs():
    """The corner's header and the simulated cells that signoff gives a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return header, netlist


def run_ngspice(folder, name, text):
    """Run deck text as folder/NAME.sp, its log kept as NAME.log; the log and its figures."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=1800)
    except subprocess.TimeoutExpired:
        raise MeasError(f"{name}: ngspice timed out") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"(?i)^\s*error", line)]
    if done.returncode != 0 or errors:
        raise MeasError(f"{name}: ngspice failed: {' | '.join(errors[:3]) or done.returncode}")
    figures = dict(match.groups() for match in map(FIGURE.match, log.splitlines()) if match)
    return log, figures


def emit(name, value):
    if not math.isfinite(value):
        raise MeasError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(body):
    try:
        body()
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
