# ----------------------------------------------------------------------------
# test_layout_records.py   net capacitance of an extracted netlist
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("layout_records", ROOT / "scripts/layout_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

NETLIST = """* extracted
.subckt other vgp vss
C0 vgp vss 1p
.ends
.subckt ccia vgp vgn vss
X0 vgp xp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
C0 vgp vss 2.5f
C1 vgn vgp 1e-15
C2 xp vgp 0.25p
C3 vgn vss 4f
.ends
"""


def test_values_carry_their_prefix():
    assert records.value("2.5f") == pytest.approx(2.5e-15)
    assert records.value("0.25p") == pytest.approx(2.5e-13)
    assert records.value("1e-15") == pytest.approx(1e-15)
    assert records.value("3fF") == pytest.approx(3e-15)


def test_totals_sum_every_partner_of_the_cell_only():
    totals = records.net_totals(records.capacitors(NETLIST, "ccia"), ["vgp", "vgn"])
    total, parts = totals["vgp"]
    assert total == pytest.approx(253.5e-15)
    assert parts[0][0] == "xp" and parts[-1][0] == "vgn"
    assert totals["vgn"][0] == pytest.approx(5e-15)


def test_partners_are_sorted_whatever_the_line_order():
    lines = NETLIST.splitlines()
    body = [line for line in lines if line.startswith("C") and "vgp" in line and "1p" not in line]
    turned = NETLIST.replace("\n".join(body), "\n".join(body[::-1]))
    _, parts = records.net_totals(records.capacitors(turned, "ccia"), ["vgp"])["vgp"]
    assert [name for name, _ in parts] == ["xp", "vss", "vgn"]


@pytest.mark.parametrize("text, cell, nets", [
    (NETLIST, "nokit_ccia", ["vgp"]),
    (NETLIST.replace("C3 vgn vss 4f", "C3 vgn vss four"), "ccia", ["vgn"]),
    (NETLIST.replace("C3 vgn vss 4f", "C3 vgn"), "ccia", ["vgn"]),
    (NETLIST, "ccia", ["outp"]),
    (NETLIST.replace(".ends\n", "", 2).replace(".subckt other", ".subckt other") + "", "ccia", ["vgp"]),
])
def test_a_missing_or_garbled_input_fails(text, cell, nets):
    with pytest.raises(records.RecordError):
        records.net_totals(records.capacitors(text, cell), nets)


def test_split_keeps_the_input_plate_apart():
    totals = records.net_totals(records.capacitors(NETLIST, "ccia"), ["vgp"])
    to_plate, rest = records.split(totals, "vgp", "xp")
    assert to_plate == pytest.approx(250e-15)
    assert rest == pytest.approx(3.5e-15)


def test_split_fails_without_the_plate():
    totals = records.net_totals(records.capacitors(NETLIST, "ccia"), ["vgn"])
    with pytest.raises(records.RecordError):
        records.split(totals, "vgn", "xn")
