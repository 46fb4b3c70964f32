import math
import os
import shutil

import numpy as np
import pytest

import synthetic
from model import (MODEL_DIR, Case, cm_figure, common_mode, fit_settling, phase_state, replay, sample_header, settle_figure,
                   settling, step_errors, write_wave)
from record import MeasError, crossings, held

VDD = 1.8
VICM0 = 0.9

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
"""

MODEL = {
    "TAU": 2e-9, "SLEW": 50e6, "GAIN": 1000.0, "BETA": 0.5, "CS": 2e-12, "VOS": 2e-3, "ACM": 0.01,
    "ACM_S": 0.02, "ACM_SS": 0.05, "VICM0": VICM0, "VOCM": 0.85, "VDD": VDD, "TEMP": 300.15,
    "TAU_RESET": 1e-9, "TAU2": 10e-9, "W2": 2e-4, "STEP": 10e-12, "SEED": 1, "NOISE": 0,
}

needs_icarus = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None
    or not os.path.isfile(os.path.join(MODEL_DIR, "tamsa_replay_tb.sv")),
    reason="Icarus Verilog or the model's sources are not here")


# the mismatch sample's header

def test_sample_header_turns_mismatch_on_with_the_seed():
    text = sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=17 reltol=1e-4\n" in text
    assert "MC_MM_SWITCH=0" not in text
    # everything else as it was
    assert text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=17", "seed=1") == HEADER


def test_sample_header_needs_the_switch_and_the_seed():
    with pytest.raises(MeasError):
        sample_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 17)
    with pytest.raises(MeasError):
        sample_header(HEADER.replace(".option seed=1 ", ".option "), 17)
    with pytest.raises(MeasError):
        sample_header(HEADER, 0)


# held values as the model gives them, for synthetic transistor runs

def held_value(vid, vic, params):
    gain = params["ACM"] + params["ACM_S"] * vid + params["ACM_SS"] * vid ** 2
    shift = gain * (vic - params["VICM0"])
    return (vid + params["VOS"] / params["BETA"] + shift) / (1 + 1 / (params["GAIN"] * params["BETA"]))


def step_response(elapsed, target, params):
    """The model's trajectory from 0 toward target: W2 of it with TAU2, the rest slewing then TAU."""
    slew, tau = params["SLEW"], params["TAU"]
    slow = params["W2"] * target
    error = target - slow
    direction = math.copysign(1, error)
    slewing = (abs(error) - slew * tau) / slew
    if slewing <= 0:
        fast = target - error * np.exp(-elapsed / tau)
    else:
        fast = np.where(elapsed < slewing, slow + direction * slew * elapsed,
                        target - direction * slew * tau * np.exp(-(elapsed - slewing) / tau))
    return fast - slow * np.exp(-elapsed / params["TAU2"])


def transistor_run(holds_ns, levels, commons, params):
    """A bench table whose output follows the model: each cycle samples its own level and common
    mode (set at the cycle's start), holds it, and is reset in track."""
    time, phi1e, phi2, cycle, phase = synthetic.cycles(holds_ns)
    levels, commons = np.asarray(levels, dtype=float), np.asarray(commons, dtype=float)
    vid, vic = levels[cycle], commons[cycle]
    starts = crossings(time, phi2, VDD / 2, rising=True)
    ends = crossings(time, phi2, VDD / 2, rising=False)
    vod = np.zeros_like(time)
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = (time >= start) & (time < end)
        target = held_value(levels[index], commons[index], params)
        vod[inside] = step_response(time[inside] - start, target, params)
    return {"time": time, "phi2": phi2, "phi1e": phi1e, "vid": vid, "vod": vod, "vic": vic}


# settling: two time constants and the slow weight

def test_step_errors_and_fit_find_both_time_constants():
    params = {**MODEL, "VOS": 0.0, "ACM": 0.0, "ACM_S": 0.0, "ACM_SS": 0.0, "GAIN": 1e9}
    table = transistor_run([50] * 6 + [400, 400], [0] * 6 + [0.5, -0.5], [VICM0] * 8, params)
    slews, tails = step_errors(table, VDD)
    assert len(tails) == 2
    assert slews == pytest.approx([50e6, 50e6], rel=0.02)
    slew, tau, tau2, weight, misfit = settling(table, VDD)
    assert tau == pytest.approx(2e-9, rel=0.03)
    assert tau2 == pytest.approx(10e-9, rel=0.05)
    assert weight == pytest.approx(2e-4, rel=0.1)
    assert misfit < 0.05


def test_fit_takes_the_larger_slow_weight_of_two_holds():
    t = np.arange(10e-9, 60e-9, 0.1e-9)
    tails = [(t, 0.2 * np.exp(-t / 2e-9) + w * np.exp(-t / 12e-9)) for w in (1e-4, 4e-4)]
    tau, tau2, weights, misfit = fit_settling(tails)
    assert tau == pytest.approx(2e-9, rel=0.03)
    assert tau2 == pytest.approx(12e-9, rel=0.05)
    assert sorted(weights) == pytest.approx([1e-4, 4e-4], rel=0.1)


def test_a_single_time_constant_is_fitted_by_the_fast_part():
    t = np.arange(10e-9, 40e-9, 0.1e-9)
    tau, tau2, weights, misfit = fit_settling([(t, 0.2 * np.exp(-t / 2e-9))])
    assert tau == pytest.approx(2e-9, rel=0.03)
    assert misfit < 0.05


def test_step_errors_rejects_a_small_step():
    params = {**MODEL, "VOS": 0.0, "ACM": 0.0, "ACM_S": 0.0, "ACM_SS": 0.0, "GAIN": 1e9}
    table = transistor_run([50] * 6 + [400, 400], [0] * 6 + [0.05, -0.05], [VICM0] * 8, params)
    with pytest.raises(MeasError):
        step_errors(table, VDD)


# the benches' figures

def test_settle_figure_is_the_worse_long_hold_over_its_step():
    starts = np.array([0.0, 100e-9, 600e-9])
    ends = np.array([50e-9, 550e-9, 1050e-9])
    vid = np.array([-0.5, 0.5, -0.5])
    vod = np.array([-0.5, 0.5 - 2e-6, -0.5 + 5e-6])
    finals = np.array([-0.5, 0.5, -0.5])
    # 2 uV over the 1 V step into the first long hold, 5 uV into the second
    assert settle_figure(starts, vod, vid, ends, finals) == pytest.approx(100 * 5e-6 / 1.0, rel=1e-5)


def test_settle_figure_needs_a_step_into_the_long_hold():
    starts = np.array([0.0, 100e-9])
    ends = np.array([50e-9, 550e-9])
    with pytest.raises(MeasError):
        settle_figure(starts, np.array([0.5, 0.5]), np.array([0.5, 0.5]), ends, np.array([0.5, 0.5]))


def test_cm_figure_is_the_largest_move_from_each_levels_reference():
    vid = np.array([-0.4, 0, 0.4, -0.4, 0, 0.4, -0.4, 0, 0.4])
    vic = np.array([0.9, 0.9, 0.9, 0.75, 0.75, 0.75, 1.05, 1.05, 1.05])
    vod = vid + np.array([0, 0, 0, 1e-5, -2e-5, 3e-5, -4e-5, 0, 1e-5])
    assert cm_figure(vid, vic, vod) == pytest.approx(4e-5)
    with pytest.raises(MeasError):
        cm_figure(vid[3:], vic[3:], vod[3:])


def test_common_mode_gain_at_each_level():
    levels = [-0.4, 0, 0.4] * 3
    commons = [0.9] * 3 + [0.75] * 3 + [1.05] * 3
    vid, vic = np.array(levels), np.array(commons)
    params = MODEL
    finite = 1 / (1 + 1 / (params["GAIN"] * params["BETA"]))
    samples = {"vid": vid, "vod": held_value(vid, vic, params)}
    vos, acm, held_gain = common_mode(samples, vic, finite, params["BETA"])
    assert vos == pytest.approx(params["VOS"], rel=1e-9)
    assert acm["ACM"] == pytest.approx(params["ACM"], rel=1e-6)
    assert acm["ACM_S"] == pytest.approx(params["ACM_S"], rel=1e-6)
    assert acm["ACM_SS"] == pytest.approx(params["ACM_SS"], rel=1e-6)
    assert held_gain == pytest.approx(finite, rel=1e-9)


def test_common_mode_needs_zero_input_and_two_common_modes():
    vid = np.array([-0.4, 0.4, -0.4, 0.4])
    vic = np.array([0.9, 0.9, 0.75, 0.75])
    with pytest.raises(MeasError):
        common_mode({"vid": vid, "vod": vid}, vic, 1.0, 0.5)
    vid = np.array([-0.4, 0, 0.4])
    with pytest.raises(MeasError):
        common_mode({"vid": vid, "vod": vid}, np.full(3, 0.9), 1.0, 0.5)


# the model on a run's own stimulus

def test_phase_state_follows_the_edges():
    instants = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    state = phase_state(instants, np.array([1.0, 4.0]), np.array([3.0]), 0.0)
    assert list(state) == [0, 1, 1, 0, 1, 1]


def test_wave_steps_the_phases_where_the_run_crosses_half_the_supply(tmp_path):
    table = transistor_run([50] * 3, [0.1, 0.2, 0.3], [VICM0] * 3, MODEL)
    path = tmp_path / "wave.txt"
    edges = write_wave(path, table, VDD, VICM0)
    rows = np.loadtxt(path)
    time, vinp, vinn, phi1, phi1e, phi2 = rows.T
    assert np.all(np.diff(time) > 0)
    assert set(np.round(phi2, 6)) <= {0.0, VDD}
    assert len(edges["phi2_rise"]) == 3
    # just after each phi2 edge the wave holds the new level; phi1 falls 1 ns after phi1e
    for rise in edges["phi2_rise"]:
        assert phi2[np.searchsorted(time, rise)] == pytest.approx(VDD)
    for fall in edges["phi1e_fall"]:
        assert phi1e[np.searchsorted(time, fall)] == 0
        assert phi1[np.searchsorted(time, fall)] == pytest.approx(VDD)
        assert phi1[np.searchsorted(time, fall + 1e-9)] == 0
    # the input where phi1e falls is the run's, with the bench's common mode
    first = np.searchsorted(time, edges["phi1e_fall"][0])
    assert vinp[first] - vinn[first] == pytest.approx(0.1)
    assert (vinp[first] + vinn[first]) / 2 == pytest.approx(VICM0)


@needs_icarus
def test_model_on_the_run_stimulus_gives_its_held_values(tmp_path):
    levels = [0, 0, 0, 0, 0, 0, -0.4, 0.4, 0.2, -0.2]
    commons = [VICM0] * 6 + [1.05, 0.75, 1.05, 0.75]
    table = transistor_run([50] * 10, levels, commons, MODEL)
    starts, values, ends, finals = replay(str(tmp_path), MODEL, table, VDD, VICM0)
    assert len(starts) == 10 and len(ends) == 10
    expected = held_value(np.array(levels), np.array(commons), MODEL)
    # 40 ns after hold start the slow part leaves W2 e^-4 of the step
    slow = MODEL["W2"] * expected * math.exp(-4)
    assert values == pytest.approx(expected - slow, abs=1e-6)
    assert finals == pytest.approx(expected - MODEL["W2"] * expected * math.exp(-4.9), abs=1e-6)


@needs_icarus
def test_case_compares_the_model_with_a_run_that_follows_it(tmp_path):
    levels = [0] * 5 + [-0.4, 0, 0.4, -0.4, 0, 0.4, -0.4, 0, 0.4]
    commons = [VICM0] * 8 + [0.75] * 3 + [1.05] * 3
    table = transistor_run([50] * 14, levels, commons, MODEL)
    case = Case(str(tmp_path), table, VDD, VICM0, MODEL)
    assert len(case.errors) == 9
    assert np.abs(case.errors).max() < 1e-7
    transistors, model = case.cm()
    assert model == pytest.approx(transistors, abs=1e-7)
    assert transistors > 1e-3


@needs_icarus
def test_case_gives_the_settle_figure_of_both(tmp_path):
    params = {**MODEL, "W2": 1e-3}
    table = transistor_run([50] * 6 + [400, 400], [0] * 5 + [-0.5, 0.5, -0.5], [VICM0] * 8, params)
    case = Case(str(tmp_path), table, VDD, VICM0, params)
    transistors, model = case.settle()
    # W2 e^-4 of the 0.5 V step from reset, over the 1 V step from the hold before
    assert transistors == pytest.approx(100 * 1e-3 * 0.5 * math.exp(-4) / 1.0, rel=0.02)
    assert model == pytest.approx(transistors, rel=0.02)


@needs_icarus
def test_model_without_its_finite_gain_is_told_apart(tmp_path):
    levels = [0] * 6 + [-0.45, 0.45]
    table = transistor_run([50] * 8, levels, [VICM0] * 8, MODEL)
    case = Case(str(tmp_path), table, VDD, VICM0, {**MODEL, "GAIN": 1e15})
    # 1/(A beta) of 0.45 V with A beta = 500
    assert np.abs(case.errors).max() == pytest.approx(0.45 / 501, rel=0.02)
