import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge", Path(__file__).parents[1] / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """* tp_example, extracted by Magic
.subckt tp_example vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=2 l=1
X5 out out sky130_fd_pr__cap_mim_m3_1 l=2 w=28.7
X6 in out vss sky130_fd_pr__res_high_po_5p73 l=35.26
X7 out vss sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
C0 out vss 1.5e-15
.ends tp_example
""".splitlines()


def devices(lines):
    found = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            model = next(i for i, token in enumerate(tokens) if "sky130_fd_pr__" in token)
            found[tokens[0]] = (tokens[1:model], tokens[model], dict(t.split("=") for t in tokens[model + 1:]))
    return found


def test_parallel_fingers_become_one_device_with_their_total_width_and_junctions():
    result, _, _ = merge.merge(NETLIST)
    nfets = [d for d in devices(result).values() if d[1].endswith("nfet_01v8")]
    assert len(nfets) == 1
    nets, _, values = nfets[0]
    assert nets == ["out", "in", "vss", "vss"]
    assert float(values["w"]) == pytest.approx(6.0)
    assert float(values["nf"]) == 3
    # the swapped finger's drain area counts on the source side
    assert float(values["ad"]) == pytest.approx(0.29 + 0.29 + 0.29)
    assert float(values["as"]) == pytest.approx(0.58 + 0.29 + 0.29)


def test_devices_on_one_net_are_dropped_and_the_rest_kept():
    result, _, _ = merge.merge(NETLIST)
    found = devices(result)
    assert "X4" not in found and "X5" not in found
    assert {"X3", "X6", "X7"} <= set(found)
    assert "C0 out vss 1.5e-15" in result
    assert result[-1] == ".ends tp_example"
