import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), os.pardir, "tail.py")
POINTS = (0.25, 0.3, 0.4, 0.5, 0.6)


def write_rout(folder, rows, low=None, header="vdx rout_tail_ohm rout_single_ohm running"):
    # the deck's last row is the running circuit's lowest point, 0.25 V unless a crossing gives it
    if low is None:
        low = next((row for row in rows if row[0] == 0.25), (0.25, -25e6, 1e6))
    marked = [tuple(row) + (0,) for row in rows] + ([tuple(low) + (1,)] if low else [])
    lines = [header] + [" ".join(str(value) for value in row) for row in marked]
    (folder / "tail_rout.txt").write_text("\n".join(lines) + "\n")


def write_dc(folder, vdd, current, header=" x_v             i_tail_a", lowest=0.25):
    # x from vdd - lowest down to 0.45 V in 10 mV steps, as the deck sweeps it
    lines = [header]
    steps = round((vdd - lowest - 0.45) / 0.01)
    for k in range(steps + 1):
        x = vdd - lowest - 0.01 * k
        lines.append(f" {x:.8e}  {current(x):.8e}")
    (folder / "tail_dc.txt").write_text("\n".join(lines) + "\n")


def flat(x):
    return 120e-6


def run(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def uniform(tail, single):
    return [(point, tail, single) for point in POINTS]


def test_known_ratio_negative(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio"] == pytest.approx(25.0, rel=1e-3)
    assert figures["rout_sign"] == -1


def test_factor_of_two_in_single(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 2e6))
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio"] == pytest.approx(12.5, rel=1e-3)


@pytest.mark.parametrize("reverse", [False, True])
def test_smallest_ratio_in_either_order(tmp_path, reverse):
    rows = [(0.25, -4.0e6, 1e5), (0.3, 1.2e6, 1e5), (0.4, -3.0e6, 1e5),
            (0.5, -2.5e6, 1e5), (0.6, -6.0e6, 1e5)]
    if reverse:
        rows.reverse()
    write_rout(tmp_path, rows)
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio"] == pytest.approx(12.0, rel=1e-3)
    assert figures["rout_sign"] == 1


def test_sign_follows_the_smallest_point(tmp_path):
    rows = [(0.25, 9.0e6, 1e5), (0.3, -2.0e6, 1e5), (0.4, 5.0e6, 1e5),
            (0.5, 7.0e6, 1e5), (0.6, 8.0e6, 1e5)]
    write_rout(tmp_path, rows)
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio"] == pytest.approx(20.0, rel=1e-3)
    assert figures["rout_sign"] == -1


@pytest.mark.parametrize("vdd", [1.7, 1.8, 1.9])
def test_deviation_from_a_known_slope(tmp_path, vdd):
    # 2 %/V about vdd - x = 0.6 V: 0.35 V up to the rail, vdd - 1.05 V down to x = 0.45 V
    def sloped(x):
        return 120e-6 * (1.0 + 0.02 * (x - (vdd - 0.6)))

    write_rout(tmp_path, uniform(-25e6, 1e6))
    write_dc(tmp_path, vdd, sloped)
    code, figures, _ = run(tmp_path, vdd=str(vdd))
    assert code == 0
    assert figures["idev_pct"] == pytest.approx(0.7, rel=1e-3)
    assert figures["idev_range_pct"] == pytest.approx(2.0 * (vdd - 1.05), rel=1e-3)


def test_deviation_peak_inside_the_range(tmp_path):
    def bump(x):
        return 120e-6 * (1.0 - 0.015 if abs(x - 1.45) < 1e-6 else 1.0)

    write_rout(tmp_path, uniform(-25e6, 1e6))
    write_dc(tmp_path, 1.8, bump)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["idev_pct"] == pytest.approx(1.5, rel=1e-3)
    assert figures["idev_range_pct"] == pytest.approx(1.5, rel=1e-3)


def failing(tmp_path, vdd="1.8"):
    code, figures, message = run(tmp_path, vdd=vdd)
    assert code != 0
    assert figures == {}
    assert message.strip()
    return message


def test_missing_rout_file(tmp_path):
    write_dc(tmp_path, 1.8, flat)
    assert "tail_rout.txt" in failing(tmp_path)


def test_missing_dc_file(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    assert "tail_dc.txt" in failing(tmp_path)


def test_missing_column(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6), header="vdx rout_tail_ohm rout_other_ohm running")
    write_dc(tmp_path, 1.8, flat)
    assert "rout_single_ohm" in failing(tmp_path)


def test_garbled_number(tmp_path):
    rows = uniform(-25e6, 1e6)
    rows[2] = (0.4, "1.3x5E+06", 1e6)
    write_rout(tmp_path, rows)
    write_dc(tmp_path, 1.8, flat)
    assert "1.3x5E+06" in failing(tmp_path)


def test_missing_reference_point(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    write_dc(tmp_path, 1.8, flat)
    path = tmp_path / "tail_dc.txt"
    kept = [line for line in path.read_text().splitlines() if "1.20000000e+00" not in line]
    path.write_text("\n".join(kept) + "\n")
    assert "0.6" in failing(tmp_path)


def test_missing_rout_point(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6)[:4])
    write_dc(tmp_path, 1.8, flat)
    assert "0.6" in failing(tmp_path)


def test_missing_supply(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    write_dc(tmp_path, 1.8, flat)
    assert "SIGNOFF_VDD" in failing(tmp_path, vdd=None)


def test_running_figures_follow_the_fixed_ones_at_025(tmp_path):
    rows = [(0.25, -4.0e6, 1e5), (0.3, 1.2e6, 1e5), (0.4, -3.0e6, 1e5),
            (0.5, -2.5e6, 1e5), (0.6, -6.0e6, 1e5)]
    write_rout(tmp_path, rows)
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["vdx_low_v"] == pytest.approx(0.25)
    assert figures["rout_ratio_run"] == figures["rout_ratio"]
    assert figures["idev_run_pct"] == figures["idev_pct"]
    assert figures["idev_range_run_pct"] == figures["idev_range_pct"]


@pytest.mark.parametrize("reverse", [False, True])
def test_running_ratio_leaves_out_points_below_the_running_range(tmp_path, reverse):
    # 0.25 and 0.3 V lie below the running circuit's 0.33 V; the worst left is at 0.33 V itself
    rows = [(0.25, 2.0e5, 1e5), (0.3, 4.0e5, 1e5), (0.4, -3.0e6, 1e5),
            (0.5, -2.5e6, 1e5), (0.6, -6.0e6, 1e5)]
    if reverse:
        rows.reverse()
    write_rout(tmp_path, rows, low=(0.33, 1.5e6, 1e5))
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio"] == pytest.approx(2.0, rel=1e-3)
    assert figures["rout_ratio_run"] == pytest.approx(15.0, rel=1e-3)
    assert figures["rout_sign_run"] == 1
    assert figures["vdx_low_v"] == pytest.approx(0.33)


def test_running_ratio_worst_above_the_lowest_point(tmp_path):
    rows = [(0.25, 2.0e5, 1e5), (0.3, 4.0e5, 1e5), (0.4, -1.1e6, 1e5),
            (0.5, -2.5e6, 1e5), (0.6, -6.0e6, 1e5)]
    write_rout(tmp_path, rows, low=(0.33, 1.5e6, 1e5))
    write_dc(tmp_path, 1.8, flat)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["rout_ratio_run"] == pytest.approx(11.0, rel=1e-3)
    assert figures["rout_sign_run"] == -1


def test_running_deviation_from_a_known_slope(tmp_path):
    # 2 %/V about vdd - x = 0.6 V: from 0.33 V the flat range spans 0.27 V, the whole range
    # from vdd - 0.33 V down to x = 0.45 V
    vdd = 1.8

    def sloped(x):
        return 120e-6 * (1.0 + 0.02 * (x - (vdd - 0.6)))

    write_rout(tmp_path, uniform(-25e6, 1e6), low=(0.33, -25e6, 1e6))
    write_dc(tmp_path, vdd, sloped)
    code, figures, _ = run(tmp_path, vdd=str(vdd))
    assert code == 0
    assert figures["idev_pct"] == pytest.approx(0.7, rel=1e-3)
    assert figures["idev_run_pct"] == pytest.approx(0.54, rel=1e-3)
    assert figures["idev_range_run_pct"] == pytest.approx(2.0 * (vdd - 1.05), rel=1e-3)


def test_running_point_between_sweep_points_takes_the_one_below(tmp_path):
    def step(x):
        return 120e-6 * (1.0 - 0.01 if x > 1.8 - 0.335 else 1.0)

    write_rout(tmp_path, uniform(-25e6, 1e6), low=(0.334, -25e6, 1e6))
    write_dc(tmp_path, 1.8, step)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["idev_run_pct"] == pytest.approx(1.0, rel=1e-3)


def test_running_range_above_the_reference(tmp_path):
    # 3 % low from vdd - x = 0.5 V up to the rail, which a running circuit at 0.8 V never reaches
    def sagging(x):
        return 120e-6 * (1.0 - 0.03 if x > 1.8 - 0.505 else 1.0)

    write_rout(tmp_path, uniform(-25e6, 1e6), low=(0.8, -25e6, 1e6))
    write_dc(tmp_path, 1.8, sagging)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["idev_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["idev_run_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idev_range_run_pct"] == pytest.approx(0.0, abs=1e-9)


def test_running_range_above_one_volt(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6), low=(1.08, -25e6, 1e6))
    write_dc(tmp_path, 1.9, flat)
    code, figures, _ = run(tmp_path, vdd="1.9")
    assert code == 0
    assert figures["vdx_low_v"] == pytest.approx(1.08)
    assert figures["idev_range_run_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low", [-0.1, 1.4])
def test_running_point_outside_the_sweep(tmp_path, low):
    write_rout(tmp_path, uniform(-25e6, 1e6), low=(low, -25e6, 1e6))
    write_dc(tmp_path, 1.8, flat)
    assert "outside the sweep" in failing(tmp_path)


def test_running_range_below_025(tmp_path):
    # the deck sweeps from 0.21 V when the running circuit goes down to 0.21 V
    def sagging(x):
        return 120e-6 * (1.0 - 0.03 if x > 1.8 - 0.235 else 1.0)

    write_rout(tmp_path, uniform(-25e6, 1e6), low=(0.21, -25e6, 1e6))
    write_dc(tmp_path, 1.8, sagging, lowest=0.21)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["idev_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idev_range_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["idev_run_pct"] == pytest.approx(3.0, rel=1e-3)


def test_sweep_short_of_the_running_point(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6), low=(0.2, -25e6, 1e6))
    write_dc(tmp_path, 1.8, flat)
    assert "0.2" in failing(tmp_path)


def test_missing_running_row(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6), low=())
    write_dc(tmp_path, 1.8, flat)
    assert "running point" in failing(tmp_path)


def test_two_running_rows(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    path = tmp_path / "tail_rout.txt"
    lines = [line[:-1] + "1" if line.startswith("0.3 ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    write_dc(tmp_path, 1.8, flat)
    assert "expected 1" in failing(tmp_path)


def test_garbled_running_mark(tmp_path):
    write_rout(tmp_path, uniform(-25e6, 1e6))
    path = tmp_path / "tail_rout.txt"
    path.write_text(path.read_text().replace("0.6 -25000000.0 1000000.0 0", "0.6 -25000000.0 1000000.0 2"))
    write_dc(tmp_path, 1.8, flat)
    assert "other than 0 or 1" in failing(tmp_path)


def test_old_file_without_running_column(tmp_path):
    lines = ["vdx rout_tail_ohm rout_single_ohm"] + [f"{p} -25000000.0 1000000.0" for p in POINTS]
    (tmp_path / "tail_rout.txt").write_text("\n".join(lines) + "\n")
    write_dc(tmp_path, 1.8, flat)
    assert "running" in failing(tmp_path)
