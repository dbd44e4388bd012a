import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from comparator_delay import grouped, subcircuit  # noqa: E402

SCHEMATIC = """.subckt tp_comparator vdd vss inp inn wella wellb vbn out
xmload_da dec_a dec_a vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 $ diode load
xrpre_cm vdd pre_cm vss sky130_fd_pr__res_high_po w=1.41 l=20 $ common mode
.ends tp_comparator"""


def test_each_device_takes_its_groups_mult():
    text = grouped(SCHEMATIC)
    assert ".subckt tp_comparator_grouped vdd" in text
    assert "xmload_da dec_a dec_a vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 mult={m_decision_load}" in text
    assert "xrpre_cm vdd pre_cm vss sky130_fd_pr__res_high_po w=1.41 l=20 mult={m_preamp_load}" in text


def test_a_device_in_no_group_fails():
    with pytest.raises(SystemExit):
        grouped(SCHEMATIC.replace("xrpre_cm", "xrextra"))


def test_the_comparator_is_taken_from_the_netlist():
    netlist = ".subckt tp_bias vdd vss\nxm1 a b c d sky130_fd_pr__nfet_01v8\n.ends tp_bias\n" + SCHEMATIC + "\n"
    assert subcircuit(netlist, "tp_comparator") == SCHEMATIC
    with pytest.raises(SystemExit):
        subcircuit(netlist, "tp_opamp")
