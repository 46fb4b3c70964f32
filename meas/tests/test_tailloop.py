import pytest

from record import MeasError
from tailloop import open_cell

NETLIST = """* cells
.subckt tamsa_lvtail vdd vss x vbn vbnc
XM2 x z vdd x sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60
+ nf=12 mult=1 m=1
XM1 y z vdd y sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 mult=1 m=1
XM5 z x s vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 mult=1 m=1
XCc y c sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XRc c z vss sky130_fd_pr__res_high_po W=0.35 L=5 mult=1 m=1
.ends
"""


def test_gates_and_compensation_move_and_drains_stay():
    cell, moved = open_cell(NETLIST)
    assert moved == 3
    assert cell.splitlines()[0] == ".subckt tamsa_lvtail_open vdd vss x vbn vbnc z z_gate"
    assert "XM2 x z_gate vdd x" in cell and "XM1 y z_gate vdd y" in cell
    # the amplifier's output device still drains into z; Rc moves with the gates
    assert "XM5 z x s vss" in cell and "XRc c z_gate vss" in cell
    assert "nf=12" in cell


def test_missing_cell_fails():
    with pytest.raises(MeasError):
        open_cell(NETLIST.replace("tamsa_lvtail", "other"))


def test_no_gate_on_z_fails():
    with pytest.raises(MeasError):
        open_cell(NETLIST.replace(" z vdd", " g vdd"))
