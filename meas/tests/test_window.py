import pytest

from record import MeasError
from window import branch_currents, fold_ratios, read_probes, running_low

PATHS = ["xota.xmin_p", "xota.xmin_n", "xota.xmsink_p", "xota.xmsink_n", "xota.xmcm_p",
         "xota.xmcm_n", "xota.xmcasn_p", "xota.xmcasn_n", "xota.xmcasp_p", "xota.xmcasp_n",
         "xtail.xm2"]


def probe_log(currents, vds=0.4, vdsat=0.1):
    lines = ["Circuit: window", "top_min_v = 0.2"]
    for path, current in currents.items():
        lines.append(f"sat {path} vds = {vds} vdsat = {vdsat} id = {current:e}")
    return "\n".join(lines) + "\n"


def folding(sink_p, sink_n, cm_p, cm_n, tail=100e-6):
    pair = tail / 2
    return {"xota.xmin_p": pair, "xota.xmin_n": pair, "xota.xmsink_p": sink_p,
            "xota.xmsink_n": sink_n, "xota.xmcm_p": cm_p, "xota.xmcm_n": cm_n,
            "xota.xmcasn_p": sink_p + cm_p - pair, "xota.xmcasn_n": sink_n + cm_n - pair,
            "xota.xmcasp_p": sink_p + cm_p - pair, "xota.xmcasp_n": sink_n + cm_n - pair,
            "xtail.xm2": tail}


def test_probe_lines_give_margin_and_current():
    margins, currents = read_probes(probe_log(folding(60e-6, 60e-6, 50e-6, 50e-6), 0.35, 0.12))
    assert sorted(margins) == sorted(PATHS)
    assert margins["xota.xmsink_p"] == pytest.approx(0.23)
    assert currents["xtail.xm2"] == pytest.approx(100e-6)
    assert currents["xota.xmcasn_n"] == pytest.approx(60e-6)


def test_garbled_probe_fails():
    log = probe_log(folding(60e-6, 60e-6, 50e-6, 50e-6)).replace("id = 1.000000e-04", "id = 1.0x0e-04")
    with pytest.raises(MeasError, match="xtail.xm2"):
        read_probes(log)


def test_probe_without_current_fails():
    with pytest.raises(MeasError, match="unreadable probe line"):
        read_probes("sat xota.xmin_p vds = 0.4 vdsat = 0.1\n")


def test_known_fold_ratios():
    branches, tail = branch_currents(folding(60e-6, 60e-6, 50e-6, 50e-6))
    fixed, total = fold_ratios(branches, tail)
    assert fixed == pytest.approx(0.6)
    assert total == pytest.approx(1.1)


@pytest.mark.parametrize("swap", [False, True])
def test_worse_side_in_either_order(swap):
    # the p side has the weaker fixed sink, the n side the weaker sum
    sinks, cms = (55e-6, 70e-6), (60e-6, 30e-6)
    if swap:
        sinks, cms = sinks[::-1], cms[::-1]
    branches, tail = branch_currents(folding(sinks[0], sinks[1], cms[0], cms[1], tail=110e-6))
    fixed, total = fold_ratios(branches, tail)
    assert fixed == pytest.approx(0.5)
    assert total == pytest.approx(100e-6 / 110e-6)


def test_missing_branch_fails():
    currents = folding(60e-6, 60e-6, 50e-6, 50e-6)
    del currents["xota.xmcm_n"]
    with pytest.raises(MeasError, match="xota.xmcm_n"):
        branch_currents(currents)


def test_missing_tail_fails():
    currents = folding(60e-6, 60e-6, 50e-6, 50e-6)
    del currents["xtail.xm2"]
    with pytest.raises(MeasError, match="xtail.xm2"):
        branch_currents(currents)


def test_zero_tail_current_fails():
    with pytest.raises(MeasError, match="tail current"):
        branch_currents(folding(60e-6, 60e-6, 50e-6, 50e-6, tail=0.0))


def test_running_low_read():
    assert running_low({"vdd_x_min_v": "0.3125"}, 1.7) == pytest.approx(0.3125)


@pytest.mark.parametrize("figures", [{}, {"vdd_x_min_v": "0.3x"}, {"vdd_x_min_v": "-0.02"},
                                     {"vdd_x_min_v": "1.75"}])
def test_running_low_missing_or_wrong(figures):
    with pytest.raises(MeasError):
        running_low(figures, 1.7)
