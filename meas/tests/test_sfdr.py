import numpy as np
import pytest

from record import MeasError
from sfdr import sfdr_db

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
