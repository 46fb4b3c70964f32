import os
import subprocess
import sys

import numpy as np
import pytest

from model_records import best_fit, cm_sweep, enob, inl_lsb, largest_shift, sndr_db, spectrum
from record import MeasError

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "model_records.py")

COUNT = 4096
BIN = 1983


def tone(harmonics=None, sigma=0.0, seed=3):
    """0.5 V tone at bin 1983 of 4096, harmonics as {order: dBc}, white noise of this sigma."""
    index = np.arange(COUNT)
    signal = 0.5 * np.sin(2 * np.pi * BIN * index / COUNT + 0.3)
    for order, level in (harmonics or {}).items():
        signal += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * order * BIN * index / COUNT + 1.1)
    return signal + np.random.default_rng(seed).normal(0.0, sigma, COUNT)


def write_held(path, vid, vic, vod):
    with open(path, "w") as handle:
        handle.write("start vid vic vod\n")
        for number, row in enumerate(zip(vid, vic, vod)):
            handle.write(f"{48.15e-9 + number * 100e-9:.9e} " + " ".join(f"{value:.9e}" for value in row) + "\n")


def run(*args):
    result = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name not in ("row", "inputs"):
            figures[name] = float(value)
    return result.returncode, figures


def test_hd3_at_minus_80_reads_80():
    figures = spectrum(tone({3: -80.0}), BIN)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(80.0, abs=0.1)
    assert figures["enob_bits"] == pytest.approx((80.0 - 1.76) / 6.02, abs=0.02)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-4)


def test_harmonic_twice_as_large_reads_6db_less():
    assert sndr_db(tone({3: -80.0 + 20 * np.log10(2)}), BIN) == pytest.approx(74.0, abs=0.1)


def test_two_harmonics_add_their_power():
    expected = -10 * np.log10(10 ** (-7.5) + 10 ** (-8.0))
    assert sndr_db(tone({2: -75.0, 3: -80.0}), BIN) == pytest.approx(expected, abs=0.1)


def test_white_noise_sets_sndr():
    # 0.125 V^2 of carrier against 1e-8 V^2 of noise
    assert sndr_db(tone(sigma=100e-6), BIN) == pytest.approx(70.97, abs=0.3)
    assert sndr_db(tone(sigma=200e-6), BIN) == pytest.approx(64.95, abs=0.3)


def test_dc_is_not_noise():
    assert sndr_db(tone({3: -80.0}) + 0.85, BIN) == pytest.approx(80.0, abs=0.1)


def test_enob_of_ideal_12_bit():
    assert enob(74.0) == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("bin_, samples", [(1982, tone({3: -80.0})), (BIN, tone()[:7]), (0, tone())])
def test_bad_record_fails(bin_, samples):
    with pytest.raises(MeasError):
        spectrum(samples, bin_)


def ramp(bow, gain=1.0, offset=0.0, count=4097):
    vid = np.linspace(-0.5, 0.5, count)
    return vid, gain * vid + offset + bow * vid**2


def test_bow_reads_its_inl():
    # best-fit residual of b x^2 over +-0.5 V peaks at 2 b 0.25 / 3 at either end
    gain, offset, residual = best_fit(*ramp(1e-3))
    assert inl_lsb(residual, 12, 1.0) == pytest.approx(2e-3 * 0.25 / 3 * 4096, rel=5e-3)
    assert inl_lsb(residual, 10, 1.0) == pytest.approx(2e-3 * 0.25 / 3 * 1024, rel=5e-3)


@pytest.mark.parametrize("bow", [2e-3, -2e-3])
def test_bow_twice_as_large_reads_twice(bow):
    once = inl_lsb(best_fit(*ramp(1e-3))[2], 12, 1.0)
    assert inl_lsb(best_fit(*ramp(bow))[2], 12, 1.0) == pytest.approx(2 * once, rel=1e-6)


def test_gain_and_offset_keep_their_sign():
    gain, offset, residual = best_fit(*ramp(0.0, gain=0.99, offset=-2e-3))
    assert gain == pytest.approx(0.99, abs=1e-9)
    assert offset == pytest.approx(-2e-3, abs=1e-9)
    assert inl_lsb(residual, 12, 1.0) < 1e-6


def test_flat_ramp_fails():
    with pytest.raises(MeasError):
        best_fit(np.zeros(10), np.zeros(10))


def sweep(acm, modes=(0.60, 0.75, 0.90, 1.05, 1.20), inputs=(-0.4, 0.0, 0.4)):
    vic, vid = [value.ravel() for value in np.meshgrid(modes, inputs)]
    vod = vid * (1 - 1e-3) + acm * (vic - 0.9)
    return vid, vic, vod


def test_sweep_reads_common_mode_gain():
    inputs, rows, shifts = cm_sweep(*sweep(2e-3), 0.9)
    assert inputs == [-0.4, 0.0, 0.4]
    assert [mode for mode, _ in rows] == [0.6, 0.75, 0.9, 1.05, 1.2]
    # at 1.05 V the error of +0.4 V is -0.4 mV of gain plus 0.3 mV of common mode
    assert rows[3][1][2] == pytest.approx(-0.1e-3, abs=1e-9)
    assert largest_shift(shifts, 0.75, 1.05) == pytest.approx(0.3e-3, abs=1e-9)
    assert largest_shift(shifts, 0.6, 1.2) == pytest.approx(0.6e-3, abs=1e-9)


@pytest.mark.parametrize("modes", [(0.6, 0.9, 1.2), (1.2, 0.9, 0.6)])
def test_sweep_worst_in_both_orders(modes):
    vid, vic, vod = sweep(0.0, modes)
    vod = vod + np.where(np.isclose(vic, modes[0]), 0.7e-3, 0.0) + np.where(np.isclose(vic, modes[2]), 0.3e-3, 0.0)
    _, _, shifts = cm_sweep(vid, vic, vod, 0.9)
    assert largest_shift(shifts, 0.6, 1.2) == pytest.approx(0.7e-3, abs=1e-9)


def test_sweep_without_reference_fails():
    with pytest.raises(MeasError):
        cm_sweep(*sweep(2e-3, modes=(0.6, 0.75, 1.05)), 0.9)


def test_sweep_with_a_repeated_sample_fails():
    vid, vic, vod = sweep(2e-3)
    with pytest.raises(MeasError):
        cm_sweep(np.append(vid, vid[0]), np.append(vic, vic[0]), np.append(vod, vod[0]), 0.9)


def test_run_reads_held_file(tmp_path):
    vod = tone({3: -80.0})
    write_held(tmp_path / "held.txt", vod, np.full(COUNT, 0.9), vod)
    code, figures = run("spectrum", tmp_path / "held.txt")
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.1)


def test_run_needs_4096_samples(tmp_path):
    vod = tone()
    write_held(tmp_path / "held.txt", vod, np.full(COUNT, 0.9), vod)
    code, figures = run("spectrum", tmp_path / "held.txt", "--skip", 1)
    assert code != 0 and figures == {}


def test_run_garbled_file_fails(tmp_path):
    vid, vod = ramp(1e-3, count=11)
    write_held(tmp_path / "held.txt", vid, np.full(11, 0.9), vod)
    with open(tmp_path / "held.txt", "a") as handle:
        handle.write("5.0e-7 0.1 0.9 nan?\n")
    code, figures = run("linearity", tmp_path / "held.txt")
    assert code != 0 and figures == {}


def test_run_missing_file_fails(tmp_path):
    code, figures = run("cmsweep", tmp_path / "held.txt")
    assert code != 0 and figures == {}
