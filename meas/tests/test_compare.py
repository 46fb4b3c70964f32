import os
import subprocess
import sys

import numpy as np
import pytest

import synthetic

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "compare.py")
LIMITS = os.path.join(HERE, "..", "..", "tests", "cases", "compare_limits.toml")
INSTANT = 48.15e-9 + 40e-9
VIEW = "Not a sign-off. Schematic of tamsa_sampler, tamsa_lvtail, tamsa_cmfb, tamsa_bias; runs in x"
SAMPLES = 3


def run(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, SCRIPT, *args], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def current_record(tmp_path, m1_sign=-1.0):
    time, phi1e, phi2, length = synthetic.clocks(8)
    phase = np.mod(time, length)
    # the currents ramp through their held values so that a wrong instant reads a wrong value
    ramp = 1e-6 * (phase - INSTANT) / 1e-9
    columns = {"time": time, "phi2": phi2, "m2_id": -(112e-6 + ramp), "m1_id": m1_sign * (56e-6 + ramp),
               "m2_vsd": 0.77 + 0 * time, "m1_vsd": 0.49 + 0 * time}
    synthetic.write(tmp_path / "current.txt", columns)


def test_current_reads_the_last_held_instant(tmp_path):
    current_record(tmp_path)
    found = figures(run(tmp_path, "current", "--after", "500e-9"))
    assert found["m2_id_ua"] == pytest.approx(112.0, abs=0.05)
    assert found["m1_id_ua"] == pytest.approx(56.0, abs=0.05)
    assert found["held_at_ns"] == pytest.approx(788.15, abs=0.1)


def test_current_rejects_currents_of_opposite_sign(tmp_path):
    current_record(tmp_path, m1_sign=1.0)
    assert run(tmp_path, "current").returncode != 0


def test_span_averages_each_common_mode(tmp_path):
    modes = [0.90, 0.90, 0.90, 0.75, 0.75, 0.75, 1.05, 1.05, 1.05]
    time, phi1e, phi2, length = synthetic.clocks(len(modes))
    common = synthetic.staircase(time, length, modes)
    columns = {"time": time, "phi2": phi2, "phi1e": phi1e, "vid": 0 * time, "vod": 0 * time, "vic": common,
               "m2_id": -1e-4 * (1 + (common - 0.9)), "m2_vsd": 1.5 - common}
    synthetic.write(tmp_path / "held.txt", columns)
    found = figures(run(tmp_path, "span"))
    assert found["m2_ua_075"] == pytest.approx(85.0, abs=0.01)
    assert found["m2_ua_105"] == pytest.approx(115.0, abs=0.01)
    assert found["m2_span_pct"] == pytest.approx(30.0, abs=0.01)
    assert found["m2_vsd_min_v"] == pytest.approx(0.45, abs=0.001)


def log(work, name, run_name, rows=(), status=0, view=VIEW):
    lines = [f"command: cd {work}/{name} && signoff sim ...", *(f"row {row}, met on the schematic: 1" for row in rows)]
    lines += [view] if view else []
    (work / "logs" / f"{name}.{run_name}.log").write_text("\n".join(lines + [f"exit status {status}", ""]))


def circuit(work, name, m2_ua, offsets, shifts, view=VIEW):
    spec = work / name / "build" / "signoff"
    # the tail schematic of the copy, whose M1 the document names
    (work / name / "schematic").mkdir(parents=True)
    size = "W=150 nf=18" if name == "plain" else "W=128 nf=16"
    (work / name / "schematic" / "tamsa_lvtail.sch").write_text(
        f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} 600 -300 0 0 {{name=M1 L=0.6 {size} mult=1}}\n")
    log(work, name, "make", view=None)
    if name == "plain":
        log(work, name, "patch", view=None)

    log(work, name, "current", view=view)
    folder = spec / "compare_current" / "spec" / "m2_current" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"m2_id_ua = {m2_ua}\nm1_id_ua = 56\nm2_vsd_v = 0.77\nm1_vsd_v = 0.5\n")

    log(work, name, "settled", view=view)
    for corner in ("tt", "ss_cold"):
        folder = spec / "compare_settled" / "spec" / "cmshift_settled" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("dvod_mv = 0.01\nm2_ua_075 = 110\nm2_ua_090 = 111\nm2_ua_105 = 112\n"
                                         "m2_span_pct = 1.8\nm2_vsd_min_v = 0.4\n")

    for corner in ("tt", "ss_cold"):
        log(work, name, corner, rows=("cm_shift", "cm_shift_nominal"), view=view)
        rows = ["row,where,value,unit,netlist"]
        rows += [f"cm_shift,{corner} sample {i + 1},{value},mV,schematic" for i, value in enumerate(shifts)]
        rows.append(f"cm_shift_nominal,{corner},0.05,mV,schematic")
        if corner == "tt":
            rows.append(f'offset_sigma,"tt, sigma of {SAMPLES} samples",{np.std(offsets, ddof=1)},mV,schematic')
            for i, value in enumerate(offsets):
                sample = spec / "compare_tt" / "spec" / "offset" / f"tt_sample_{i + 1}"
                sample.mkdir(parents=True)
                (sample / "post.log").write_text(f"vos_mv = {value}\ngain = 1\n")
        (spec / f"compare_{corner}" / "spec").mkdir(parents=True, exist_ok=True)
        (spec / f"compare_{corner}" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "compare"
    (folder / "logs").mkdir(parents=True)
    (folder / "source.txt").write_text("commit abc1234\n")
    circuit(folder, "lvtail", 114.0, [1.0, -2.0, 0.5], [0.1, 0.3, 0.2])
    circuit(folder, "plain", 115.0, [1.5, -1.0, 3.0], [0.4, 0.2, 0.6])
    return folder


def table(work):
    output = work / "compare.md"
    result = run(work, "table", str(work), str(output), "--samples", str(SAMPLES),
                 "--corners", "ss_cold", "--limits", LIMITS)
    return result, output.read_text() if output.exists() else ""


def test_table_puts_both_circuits_side_by_side(work):
    result, text = table(work)
    assert result.returncode == 0, result.stderr
    assert "| offset worst sample, tt (mV) |  | -2.000 (sample 2) | +3.000 (sample 3) |" in text
    assert "| offset mean, tt (mV) |  | -0.167 | +1.167 |" in text
    assert "| common-mode shift worst sample, ss_cold (mV) | at most 0.5 | 0.3000 (sample 2) | 0.6000 (sample 3) |" in text
    assert "| M2 current in hold, tt, no mismatch (uA) |  | 114.00 | 115.00 |" in text
    assert "| M2 current at VICM 0.75, 0.90 and 1.05 V, ss_cold (uA) |  | 110.00 / 111.00 / 112.00 |" in text
    assert "differ by at most 2.500 mV" in text
    assert "None. Every run printed" in text


def test_table_records_a_missing_sample(work):
    os.remove(work / "plain/build/signoff/compare_tt/spec/offset/tt_sample_2/post.log")
    result, text = table(work)
    assert result.returncode != 0
    assert "| offset sigma, tt (mV) | at most 3 | 1.607 | failed |" in text
    assert "plain tail:" in text.split("## Failures")[1]


def test_table_rejects_a_run_on_another_view(work):
    log(work, "lvtail", "tt", view=VIEW.replace("tamsa_lvtail", "tamsa_ota"))
    result, text = table(work)
    assert result.returncode != 0
    assert "low-voltage tail: the tt run simulated the schematics" in text


def test_table_rejects_unequal_tail_currents(work):
    circuit_path = work / "plain/build/signoff/compare_current/spec/m2_current/tt/post.log"
    circuit_path.write_text("m2_id_ua = 128\nm1_id_ua = 56\nm2_vsd_v = 0.77\nm1_vsd_v = 0.5\n")
    result, text = table(work)
    assert result.returncode != 0
    assert "more than 2 % apart" in text


def test_table_counts_a_crashed_run_as_failed(work):
    log(work, "plain", "ss_cold", rows=("cm_shift", "cm_shift_nominal"), status=2)
    result, text = table(work)
    assert result.returncode != 0
    assert "plain tail: the ss_cold run exited 2 with no missed row" in text
