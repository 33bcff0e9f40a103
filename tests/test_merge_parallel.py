# ----------------------------------------------------------------------------
# test_merge_parallel.py   parallel fingers of an extraction
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_parallel", ROOT / "scripts/merge_parallel.py")
merging = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merging)

NETLIST = """* extracted
.subckt amp inp outp vdd vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.5
X2 tail inp outp vss sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=0.5 ps=2 w=5 l=0.5
X3 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=1
X4 outp bias tail vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.5
X5 inp outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 inp outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 outp inp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 outp vdd vdd vdd sky130_fd_pr__pfet_01v8 ad='1.5k' pd=4 as=2 ps=8 w=2 l=0.5 nf=2
C0 outp vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_in_either_orientation_become_one_device():
    found = devices(merging.merge(NETLIST, "amp"))
    assert "X2" not in found
    words = found["X1"]
    assert words[1:6] == ["outp", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    parameters = dict(word.split("=") for word in words[6:])
    assert float(parameters["w"]) == 10 and parameters["nf"] == "2"
    assert float(parameters["ad"]) == pytest.approx(1.5) and float(parameters["as"]) == pytest.approx(5)
    assert float(parameters["pd"]) == pytest.approx(6) and float(parameters["ps"]) == pytest.approx(20)


def test_other_length_gate_dummies_and_parasitics():
    found = devices(merging.merge(NETLIST, "amp"))
    assert "X3" in found and "X4" in found
    assert "X0" not in found and "X5" in found and "X7" not in found
    assert found["X5"][1:3] == ["inp", "outp"] and "mf=2" in found["X5"] and "m=2" in found["X5"]
    assert found["X8"][1:3] == ["outp", "inp"] and "m=1" in found["X8"]
    assert "C0 outp vss 1.5f" in merging.merge(NETLIST, "amp")


def test_suffixes_and_quotes_are_read():
    found = devices(merging.merge(NETLIST, "amp"))
    parameters = dict(word.split("=") for word in found["X6"][6:])
    assert float(parameters["ad"]) == pytest.approx(1500) and parameters["nf"] == "2"


@pytest.mark.parametrize("text", [
    NETLIST.replace("w=5 l=0.5\nX2", "l=0.5\nX2"),
    NETLIST.replace("ad=3 pd=12", "ad=three pd=12"),
    NETLIST.replace("X4 outp bias tail vss", "X4 outp bias tail"),
    NETLIST.replace(".ends", ""),
    NETLIST.replace(".subckt amp", ".subckt nokit_amp"),
])
def test_a_missing_or_garbled_input_fails(text):
    with pytest.raises(merging.MergeError):
        merging.merge(text, "amp")
