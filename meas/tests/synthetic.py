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
