import math

import numpy as np
import pytest

from model import fit_step, settle_error
from record import MeasError

VDD = 1.8


def hold_record(slew, tau, final, start=100e-9, length=400e-9):
    """phi2 rising at start and held for length, the output slewing then settling from zero."""
    time = np.arange(0, start + length + 50e-9, 0.02e-9)
    phi2 = np.where((time >= start) & (time < start + length), VDD, 0.0)
    elapsed = np.clip(time - start, 0, None)
    slewing = (abs(final) - slew * tau) / slew
    direction = math.copysign(1, final)
    vod = np.where(elapsed < slewing, direction * slew * elapsed,
                   final - direction * slew * tau * np.exp(-(elapsed - slewing) / tau))
    vod = np.where(time < start, 0.0, vod)
    zeros = np.zeros_like(time)
    return {"time": time, "phi2": phi2, "phi1e": zeros, "vid": zeros, "vod": vod}


def test_fit_step_finds_slew_and_tau():
    slews, taus = fit_step(hold_record(50e6, 2e-9, 0.5), VDD)
    assert len(taus) == 1
    assert slews[0] == pytest.approx(50e6, rel=0.02)
    assert taus[0] == pytest.approx(2e-9, rel=0.02)


def test_fit_step_negative_step():
    slews, taus = fit_step(hold_record(80e6, 3e-9, -0.5), VDD)
    assert slews[0] == pytest.approx(80e6, rel=0.02)
    assert taus[0] == pytest.approx(3e-9, rel=0.02)


def test_fit_step_rejects_a_small_step():
    with pytest.raises(MeasError):
        fit_step(hold_record(50e6, 2e-9, 0.05), VDD)


def test_settle_error_follows_the_equation():
    # 0.5 V at 50 V/us with 2 ns: 8 ns of slewing, then 0.1 V decaying for 32 ns, over a 1 V step
    expected = 100 * 0.1 * math.exp(-16)
    assert settle_error(50e6, 2e-9) == pytest.approx(expected, rel=1e-9)
    assert settle_error(50e6, 4e-9) > settle_error(50e6, 2e-9)

