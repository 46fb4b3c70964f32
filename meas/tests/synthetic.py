import numpy as np

PERIOD = 100e-9
STEP = 0.1e-9
VDD = 1.8


def clocks(cycles, hold_ns=50.0):
    """phi1e high 0..45 ns and phi2 high 48 ns..48+hold_ns of each cycle, with 0.3 ns edges."""
    length = PERIOD + (hold_ns - 50.0) * 1e-9
    time = np.arange(0, cycles * length + STEP / 2, STEP)
    phase = np.mod(time, length)
    phi1e = np.clip(np.minimum(phase / 0.3e-9, (45e-9 - phase) / 0.3e-9 + 1), 0, 1) * VDD
    rise = (phase - 48e-9) / 0.3e-9
    fall = (48e-9 + hold_ns * 1e-9 - phase) / 0.3e-9
    phi2 = np.clip(np.minimum(rise, fall), 0, 1) * VDD
    return time, phi1e, phi2, length


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def staircase(time, length, levels):
    """A level per cycle, changing at the start of each cycle."""
    index = np.minimum((time // length).astype(int), len(levels) - 1)
    return np.asarray(levels, dtype=float)[index]


def cycles(holds_ns):
    """Clocks of cycles with their own hold lengths: phi1e high 0..45 ns, phi2 from 48 ns."""
    holds = np.asarray(holds_ns, dtype=float) * 1e-9
    starts = np.concatenate([[0.0], np.cumsum(holds + 50e-9)])
    time = np.arange(0, starts[-1] + STEP / 2, STEP)
    cycle = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(holds) - 1)
    phase = time - starts[cycle]
    phi1e = np.clip(np.minimum(phase / 0.3e-9, (45e-9 - phase) / 0.3e-9 + 1), 0, 1) * VDD
    rise = (phase - 48e-9) / 0.3e-9
    fall = (48e-9 + holds[cycle] - phase) / 0.3e-9
    phi2 = np.clip(np.minimum(rise, fall), 0, 1) * VDD
    return time, phi1e, phi2, cycle, phase


def cubic(values, amplitude, hd3_dbc):
    """values + c values**3, with c set so that a sine of this amplitude gets HD3 at hd3_dbc."""
    ratio = 10 ** (hd3_dbc / 20)
    share = ratio / (1 - 3 * ratio)
    return values + 4 * share / amplitude**2 * values**3
