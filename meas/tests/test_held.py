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


def settle_record(tmp_path, taus_ns, levels=(-0.5, 0.5, -0.5), holds_ns=(50, 400, 400),
                  final_offset=0.0, outputs=None):
    """Outputs reset to zero in track and settle to each cycle's output level with its own tau."""
    time, phi1e, phi2, cycle, phase = synthetic.cycles(holds_ns)
    vid = np.asarray(levels, dtype=float)[cycle]
    target = np.asarray(levels if outputs is None else outputs, dtype=float)[cycle]
    target = target + np.where(np.asarray(holds_ns)[cycle] > 300, final_offset, 0.0)
    since = np.maximum(phase - 48.15e-9, 0.0)
    vod = target * (1 - np.exp(-since / (np.asarray(taus_ns)[cycle] * 1e-9)))
    synthetic.write(tmp_path / "held.txt", {
        "time": time, "phi2": phi2, "phi1e": phi1e, "vid": vid, "vod": vod})


def test_settle_against_the_output_step(tmp_path):
    # 5 ns from zero to +0.5 V: 0.5 exp(-8) V left at 40 ns, over a 1 V step from -0.5 V
    settle_record(tmp_path, (2, 5, 2))
    found = figures(run(tmp_path, "settle", "--count", "2"))
    assert found["err_pct"] == pytest.approx(50 * np.exp(-8), rel=0.02)
    assert found["step_v"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("taus", [(2, 5, 4), (2, 4, 5)])
def test_settle_takes_worst_hold_in_both_orders(tmp_path, taus):
    settle_record(tmp_path, taus)
    found = figures(run(tmp_path, "settle", "--count", "2"))
    assert found["err_pct"] == pytest.approx(50 * np.exp(-8), rel=0.02)


@pytest.mark.parametrize("offset, passes", [(4e-3, True), (-4e-3, True), (6e-3, False), (-6e-3, False)])
def test_settle_final_value_within_5mv_of_input(tmp_path, offset, passes):
    settle_record(tmp_path, (2, 5, 4), final_offset=offset)
    result = run(tmp_path, "settle", "--count", "2")
    if passes:
        assert figures(result)["final_err_mv"] == pytest.approx(4.0, rel=1e-2)
    else:
        assert result.returncode != 0 and "=" not in result.stdout


@pytest.mark.parametrize("levels, outputs", [
    ((0.5, 0.5, 0.5), None),
    ((-0.5, 0.5, -0.5), (0.5, 0.5, -0.5)),
])
def test_settle_fails_without_output_step(tmp_path, levels, outputs):
    settle_record(tmp_path, (2, 5, 4), levels=levels, outputs=outputs)
    result = run(tmp_path, "settle", "--count", "2")
    assert result.returncode != 0 and "=" not in result.stdout


def test_settle_needs_a_hold_before(tmp_path):
    settle_record(tmp_path, (5, 4), levels=(0.5, -0.5), holds_ns=(400, 400))
    result = run(tmp_path, "settle", "--count", "2")
    assert result.returncode != 0 and "=" not in result.stdout


def test_settle_counts_long_holds(tmp_path):
    settle_record(tmp_path, (2, 5, 4))
    assert run(tmp_path, "settle", "--count", "3").returncode != 0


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


def startup_record(path, boot, cycles, count=30):
    """Boost drives low before cycle boot, held outputs 20 mV off before cycle cycles."""
    time, phi1e, phi2, length = synthetic.clocks(count)
    index = np.arange(count) + 1
    drive = synthetic.staircase(time, length, np.where(index < boot, 0.3, 1.75))
    vod = synthetic.staircase(time, length, np.where(index < cycles, 0.38, 0.40))
    synthetic.write(path, {
        "time": time, "phi2": phi2, "phi1e": phi1e, "vid": np.full_like(time, 0.4), "vod": vod,
        "boot_in_p": drive, "boot_flip_p": np.full_like(time, 1.75)})


def startup_run(tmp_path):
    return run(tmp_path, "startup", "--ramp-end", "0", "--count", "29")


@pytest.mark.parametrize("case_a, case_b", [
    ((2, 3), (4, 6)),
    ((4, 6), (2, 3)),
    ((4, 3), (2, 6)),
    ((2, 6), (4, 3)),
])
def test_startup_reports_worse_case(tmp_path, case_a, case_b):
    startup_record(tmp_path / "startup_a.txt", *case_a)
    startup_record(tmp_path / "startup_b.txt", *case_b)
    found = figures(startup_run(tmp_path))
    assert found["boot_cycles"] == 4 and found["cycles"] == 6
    assert (found["boot_cycles_a"], found["cycles_a"]) == case_a
    assert (found["boot_cycles_b"], found["cycles_b"]) == case_b


def test_startup_judges_flip_drive_at_held_instant(tmp_path):
    # a flip drive that settles only in cycle 5 counts, although the input drive is settled
    for case in "ab":
        startup_record(tmp_path / f"startup_{case}.txt", 2, 3)
    path = tmp_path / "startup_b.txt"
    table = read_table(path, held.COLUMNS + ["boot_in_p", "boot_flip_p"])
    table["boot_flip_p"] = np.where(table["time"] < 400e-9, 0.3, 1.75)
    synthetic.write(path, table)
    assert figures(startup_run(tmp_path))["boot_cycles"] == 5


def test_startup_needs_both_cases(tmp_path):
    startup_record(tmp_path / "startup_a.txt", 2, 3)
    result = startup_run(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_startup_fails_on_a_dead_bootstrap(tmp_path):
    startup_record(tmp_path / "startup_a.txt", 2, 3)
    startup_record(tmp_path / "startup_b.txt", 40, 3)
    result = startup_run(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
