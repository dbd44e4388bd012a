import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from breakdown import device, operating_point, probes  # noqa: E402

EXTRACTED = """.subckt tp_bias vdd vss vbn vbp bias_ok
X5 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4
X15 vdd vbp vbp vdd sky130_fd_pr__pfet_01v8 w=48 l=4 nf=4
.ends tp_bias
.subckt tp_opamp vdd vss inp inn out vbn vbp
X12 tail reference vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8
.ends tp_opamp
.subckt tp_comparator vdd vss inp inn wella wellb vbn out
X17 bias_p vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
X21 bias_l bias_l vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1
.ends tp_comparator
"""


def test_a_device_is_found_by_its_nets_either_way_round():
    assert device(EXTRACTED, "tp_bias", ("vbp", "vbp", "vdd", "vdd")) == ("x15", "sky130_fd_pr__pfet_01v8")
    assert "set tail_reference = @m.xreference.xfilter.xamp.x12.msky130_fd_pr__nfet_01v8[id]" in probes(EXTRACTED)


def test_a_missing_or_doubled_device_fails():
    with pytest.raises(SystemExit):
        device(EXTRACTED, "tp_opamp", ("vbp", "vbp", "vdd", "vdd"))
    doubled = EXTRACTED.replace("X5 vbn vbp", "X5 vbp vbp")
    with pytest.raises(SystemExit):
        device(doubled, "tp_bias", ("vbp", "vbp", "vdd", "vdd"))


def test_an_operating_point_from_a_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "filters.log").write_text("Note: Starting dynamic gmin stepping\nfilter_ac_deg = 0.1\n")
    operating_point("filters")
    (tmp_path / "filters.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(SystemExit):
        operating_point("filters")
