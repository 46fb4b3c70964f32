import os
import subprocess
import sys

import numpy as np
import pytest

import synthetic
from record import MeasError
from sfdr import sfdr_db

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "sfdr.py")

COUNT = 64
BIN = 31


def tone(harmonics):
    """Samples of a 0.5 V tone at bin 31 with harmonics given as {order: dBc}."""
    index = np.arange(COUNT)
    signal = 0.5 * np.sin(2 * np.pi * BIN * index / COUNT + 0.3)
    for order, level in harmonics.items():
        signal += 0.5 * 10 ** (level / 20) * np.sin(2 * np.pi * order * BIN * index / COUNT + 1.1)
    return signal


def test_hd3_at_minus_70_reads_70():
    assert sfdr_db(tone({3: -70.0}), BIN) == pytest.approx(70.0, abs=0.1)


def test_harmonic_twice_as_large_reads_6db_less():
    assert sfdr_db(tone({3: -70.0 + 20 * np.log10(2)}), BIN) == pytest.approx(64.0, abs=0.1)


@pytest.mark.parametrize("hd2, hd3", [(-75.0, -68.0), (-68.0, -75.0)])
def test_largest_spur_in_both_orders(hd2, hd3):
    assert sfdr_db(tone({2: hd2, 3: hd3}), BIN) == pytest.approx(68.0, abs=0.1)


def test_dc_is_not_a_spur():
    assert sfdr_db(tone({3: -80.0}) + 0.85, BIN) == pytest.approx(80.0, abs=0.1)


def test_wrong_bin_fails():
    with pytest.raises(MeasError):
        sfdr_db(tone({3: -70.0}), 30)


def test_short_record_fails():
    with pytest.raises(MeasError):
        sfdr_db(tone({})[:7], 3)


def held_tone(folder, hd3_dbc, cycles=84, discarded=20):
    """Clean 0.5 V input at 31/64 fs, held outputs at zero, then with a known HD3."""
    time, phi1e, phi2, length = synthetic.clocks(cycles)
    frequency = BIN / COUNT / length
    vid = 0.5 * np.sin(2 * np.pi * frequency * time + 0.3)
    # each held level is the input at phi1e's fall (45.15 ns into the cycle)
    sampled = 0.5 * np.sin(2 * np.pi * frequency * (np.arange(cycles) * length + 45.15e-9) + 0.3)
    levels = synthetic.cubic(sampled, 0.5, hd3_dbc)
    levels[:discarded] = 0.0
    vod = synthetic.staircase(time, length, levels)
    synthetic.write(folder / "held.txt", {
        "time": time, "phi2": phi2, "phi1e": phi1e, "vid": vid, "vod": vod})


def run(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, SCRIPT, "--after", "2000e-9", *args],
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("hd3", [-70.0, -64.0])
def test_run_reads_held_output(tmp_path, hd3):
    held_tone(tmp_path, hd3)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(-hd3, abs=0.1)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=2e-3)


def test_run_needs_64_samples(tmp_path):
    held_tone(tmp_path, -70.0, cycles=83)
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}


def test_run_missing_record_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
