import os
import subprocess
import sys

import numpy as np
import pytest

import held
import synthetic
from record import MeasError, read_table

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "held.py")
INSTANT = 48.15e-9 + 40e-9


def record(tmp_path, levels, gain=1.0, offset=0.0, slope=1e6, hold_ns=50.0, common=None):
    time, phi1e, phi2, length = synthetic.clocks(len(levels), hold_ns)
    vid = synthetic.staircase(time, length, levels)
    phase = np.mod(time, length)
    # the output ramps through the held value so that a wrong instant reads a wrong value
    vod = gain * vid + offset + slope * (phase - INSTANT)
    columns = {"time": time, "phi2": phi2, "phi1e": phi1e, "vid": vid, "vod": vod}
    if common is not None:
        columns["vic"] = synthetic.staircase(time, length, common)
    path = tmp_path / "held.txt"
    synthetic.write(path, columns)
    return path


def run(tmp_path, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, SCRIPT, *args], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


LEVELS = [-0.45, 0.45, -0.19, 0.19, -0.32, 0.32, -0.06, 0.06]


def test_function_exact_gain_reads_zero(tmp_path):
    record(tmp_path, LEVELS)
    assert figures(run(tmp_path, "function"))["err_mv"] == pytest.approx(0.0, abs=0.01)


def test_function_catches_factor_of_two(tmp_path):
    record(tmp_path, LEVELS, gain=2.0)
    assert figures(run(tmp_path, "function"))["err_mv"] == pytest.approx(450.0, rel=1e-3)


def test_function_catches_swapped_sign(tmp_path):
    record(tmp_path, LEVELS, gain=-1.0)
    assert figures(run(tmp_path, "function"))["err_mv"] == pytest.approx(900.0, rel=1e-3)


def test_function_samples_40ns_after_rising_phi2(tmp_path):
    record(tmp_path, LEVELS, slope=1e6)
    table = read_table(tmp_path / "held.txt", held.COLUMNS)
    samples = held.held(table, 1.8)
    assert samples["start"][0] == pytest.approx(48.15e-9, abs=0.02e-9)
    # 1 mV/ns of slope: 10 ns late would read 10 mV off
    assert np.abs(samples["vod"] - samples["vid"]).max() < 0.1e-3


def test_function_counts_samples(tmp_path):
    record(tmp_path, LEVELS[:7])
    assert run(tmp_path, "function").returncode != 0


def test_offset_sign_and_gain(tmp_path):
    record(tmp_path, [0.25, 0.0, -0.25], gain=0.98, offset=2e-3)
    found = figures(run(tmp_path, "offset", "--count", "3"))
    assert found["vos_mv"] == pytest.approx(2.0 / 0.98, rel=1e-3)
    assert found["gain"] == pytest.approx(0.98, rel=1e-4)


def test_offset_negative_in_other_order(tmp_path):
    record(tmp_path, [-0.25, 0.25, 0.0], offset=-1.5e-3)
    assert figures(run(tmp_path, "offset"))["vos_mv"] == pytest.approx(-1.5, rel=1e-3)


def cm_levels(shifts):
    """Nine cycles: inputs -0.4, 0 and +0.4 V at 0.75, 0.90 and 1.05 V, with a given output shift."""
    levels, common, extra = [], [], []
    for mode in (0.90, 0.75, 1.05):
        for level in (-0.4, 0.0, 0.4):
            levels.append(level)
            common.append(mode)
            extra.append(shifts.get((mode, level), 0.0))
    return levels, common, extra


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_cmshift_takes_worst_in_both_orders(tmp_path, first, second):
    levels, common, extra = cm_levels({(0.75, 0.4): first, (1.05, -0.4): -second})
    time, phi1e, phi2, length = synthetic.clocks(9)
    vid = synthetic.staircase(time, length, levels)
    vod = vid + synthetic.staircase(time, length, extra)
    synthetic.write(tmp_path / "held.txt", {
        "time": time, "phi2": phi2, "phi1e": phi1e, "vid": vid, "vod": vod,
        "vic": synthetic.staircase(time, length, common)})
    assert figures(run(tmp_path, "cmshift"))["dvod_mv"] == pytest.approx(0.7, rel=1e-3)


def test_cmshift_needs_all_modes(tmp_path):
    levels, common, _ = cm_levels({})
    common = [0.90 if mode == 1.05 else mode for mode in common]
    record(tmp_path, levels, common=common)
    assert run(tmp_path, "cmshift").returncode != 0


def test_settle_against_end_of_long_hold(tmp_path):
    time, phi1e, phi2, length = synthetic.clocks(2, hold_ns=400.0)
    phase = np.mod(time, length)
    # first-order settling with 5 ns: at 40 ns the error is exp(-8) of the 1 V step
    vod = np.where(phase > 48.15e-9, 0.5 - np.exp(-(phase - 48.15e-9) / 5e-9), -0.5)
    synthetic.write(tmp_path / "held.txt", {
        "time": time, "phi2": phi2, "phi1e": phi1e, "vid": vod, "vod": vod})
    found = figures(run(tmp_path, "settle", "--count", "2"))
    assert found["err_pct"] == pytest.approx(100 * np.exp(-8), rel=0.02)


def test_settled_from_counts_from_one():
    assert held.settled_from(np.array([0.5, 0.9, 1.0, 1.0, 1.0]), 0.01) == 3
    assert held.settled_from(np.array([1.0, 1.0, 1.0]), 0.01) == 1
    assert held.settled_from(np.array([1.0, 0.5, 1.0, 1.0]), 0.01) == 3


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, "function")
    assert result.returncode != 0 and "=" not in result.stdout


def test_garbled_number_fails(tmp_path):
    path = record(tmp_path, LEVELS)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(tmp_path, "function")
    assert result.returncode != 0 and "=" not in result.stdout


def test_missing_column_fails(tmp_path):
    path = record(tmp_path, LEVELS)
    with pytest.raises(MeasError):
        read_table(path, held.COLUMNS + ["vic"])
