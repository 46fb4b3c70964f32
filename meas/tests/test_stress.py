import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
SCRIPT = os.path.join(ROOT, "meas", "stress.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(record, end="4e-9", cell="stress_cell.spice", *extra):
    arguments = [sys.executable, SCRIPT, "--file", record, "--end", end,
                 "--netlists", os.path.join(CASES, cell),
                 "--top", os.path.join(CASES, "stress_top.sp"),
                 "--deck", os.path.join(CASES, "stress_deck.sp"), *extra]
    environment = dict(os.environ, SIGNOFF_DIR=CASES)
    return subprocess.run(arguments, env=environment, capture_output=True, text=True, cwd=ROOT)


def report(result):
    assert result.returncode == 0, result.stderr
    figures, stress, junction = {}, [], None
    for line in result.stdout.splitlines():
        words = line.split()
        if line.startswith("stress "):
            stress.append((words[1], words[2], float(words[3])))
        elif line.startswith("junction "):
            junction = (words[1], words[2], float(words[3]))
        elif " = " in line:
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
    return figures, stress, junction


def test_worst_device_and_pair():
    figures, stress, junction = report(run("stress_worst.txt"))
    assert figures["vmax_v"] == pytest.approx(2.3, abs=1e-6)
    assert stress[0] == ("xdut.xb.XMn", "vgd", pytest.approx(-2.3, abs=1e-6))
    assert figures["vjunction_v"] == pytest.approx(2.6, abs=1e-6)
    assert junction == ("xdut.XMp", "vwell", pytest.approx(2.6, abs=1e-6))


def test_every_device_of_the_netlists_is_judged():
    result = run("stress_worst.txt")
    assert "judged 3 MOS devices" in result.stdout
    listed = run("stress_worst.txt", "4e-9", "stress_cell.spice", "--nets")
    assert listed.stdout.split() == ["in", "out", "vdd", "xdut.ga", "xdut.gb", "xdut.gp",
                                     "xdut.mid", "xdut.pd", "xdut.well"]


@pytest.mark.parametrize("record, device, time, well", [
    ("stress_order_a.txt", "xdut.xb.XMn", "3.00", ("xdut.xa.XMn", "vdb")),
    ("stress_order_b.txt", "xdut.xa.XMn", "1.00", ("xdut.XMp", "vwell")),
])
def test_worst_of_unequal_values_in_both_orders(record, device, time, well):
    figures, stress, junction = report(run(record))
    assert figures["vmax_v"] == pytest.approx(2.1, abs=1e-6)
    assert stress[0][:2] == (device, "vgd")
    assert stress[1][2] == pytest.approx(-2.0, abs=1e-6)
    assert f"{device} vgd -2.1000 V at {time} ns" in run(record).stdout
    assert figures["vjunction_v"] == pytest.approx(2.4, abs=1e-6)
    assert junction[:2] == well


def test_gate_to_bulk_under_an_inverted_channel_does_not_count():
    figures, stress, _ = report(run("stress_gate_bulk_inverted.txt"))
    assert figures["vmax_v"] == pytest.approx(1.8, abs=1e-6)
    assert stress[0][0] == "xdut.XMp"
    assert ("xdut.xa.XMn", "vgs", pytest.approx(1.4, abs=1e-6)) in stress


def test_gate_to_bulk_of_an_off_channel_counts():
    figures, stress, _ = report(run("stress_gate_bulk_off.txt"))
    assert figures["vmax_v"] == pytest.approx(2.1, abs=1e-6)
    assert stress[0] == ("xdut.xa.XMn", "vgb", pytest.approx(2.1, abs=1e-6))


@pytest.mark.parametrize("record, end, cell, message", [
    ("stress_none.txt", "4e-9", "stress_cell.spice", "no such file"),
    ("stress_garbled.txt", "4e-9", "stress_cell.spice", "not a number"),
    ("stress_missing_net.txt", "4e-9", "stress_cell.spice", "lacks 1 nodes, first xdut.gp"),
    ("stress_worst.txt", "5e-9", "stress_cell.spice", "not 0 to 5e-09 s"),
    ("stress_worst.txt", "4e-9", "stress_bad_cell.spice", "has 3 terminals"),
    ("stress_worst.txt", "4e-9", "stress_hv_cell.spice", "not a device of the 1.8 V family"),
    ("stress_worst.txt", "4e-9", "stress_nothing_*.spice", "no netlist matches"),
])
def test_bad_input_fails(record, end, cell, message):
    result = run(record, end, cell)
    assert result.returncode != 0
    assert "vmax_v" not in result.stdout
    assert message in result.stderr
