# ----------------------------------------------------------------------------
# test_loopgain.py   loop break, Tian's ratio and phase margin
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* cells
.subckt amp inp inn outp outn vdd
XM1 outp inp tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM2 outn inn tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM3 outp bias vdd vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.5
XM4 outn bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
C1 outp sense 10f
C2 outn sense 10f
.ends amp
"""


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def test_break_moves_only_the_drivers():
    text = loopgain.break_nets(NETLIST, "amp", {"outp": ["xm1", "XM3"], "outn": ["XM2", "XM4"]})
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XCvi"}
    assert lines["XM1"][1] == "outp_drv"
    assert lines["XM3"][1] == "outp_drv"
    assert lines["XM4"][1] == "outn_drv"
    assert lines["C1"][1] == "outp"
    assert lines["vloop_outp"][1:3] == ["outp_drv", "outp_load"]
    assert lines["iloop_outn"][1:3] == ["0", "outn_load"]
    assert lines["vlink_outp_load"][1:3] == ["outp_load", "outp"]
    assert text.index("vloop_outp") < text.index(".ends")


def test_break_keeps_a_gate_on_the_same_net():
    text = loopgain.break_nets(NETLIST.replace("XM3 outp bias", "XM3 outp outp"), "amp", {"outp": ["XM3"]})
    assert "XM3 outp_drv outp_drv vdd" in text


@pytest.mark.parametrize("breaks, words", [
    ({"outp": ["XM9"]}, "no instance XM9"),
    ({"outp": ["XM2"]}, "not on the net"),
    ({"outp": []}, "names no driver"),
    ({"tail": ["XM1", "XM2"]}, "nothing is left"),
])
def test_break_refuses_a_wrong_request(breaks, words):
    with pytest.raises(loopgain.LoopError, match=words):
        loopgain.break_nets(NETLIST, "amp", breaks)


def test_break_refuses_a_missing_or_doubled_cell():
    with pytest.raises(loopgain.LoopError):
        loopgain.break_nets(NETLIST, "nokit_amp", {"outp": ["XM1"]})
    with pytest.raises(loopgain.LoopError):
        loopgain.break_nets(NETLIST + NETLIST, "amp", {"outp": ["XM1"]})
    with pytest.raises(loopgain.LoopError):
        loopgain.break_nets(NETLIST.replace(".ends amp", ""), "amp", {"outp": ["XM1"]})


FOLDED = """* cells
.subckt ota inp inn outp outn vdd vss
XMN3 oap ncas fp vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XMP5 oap pcas pp vdd sky130_fd_pr__pfet_01v8 l=0.5 w=24 nf=6
XMS1 vdd oap lsp lsp sky130_fd_pr__nfet_01v8 l=0.5 w=60
XSW1 outp chop oap vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
XSW2 oap chopb outn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10
XC1 cms oap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XR1 cms lsp vss sky130_fd_pr__res_high_po_0p35 l=1000
C9 oap vss 1.5f
.ends
"""


def test_drivers_are_found_by_connection():
    assert loopgain.channel_drivers(FOLDED, "ota", "oap") == ["XMN3", "XMP5"]


def test_drivers_survive_new_names_and_a_flat_order():
    lines = FOLDED.splitlines()
    flat = "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:])
    flat = flat.replace("XMN3", "X7").replace("XMP5", "X0").replace("XSW1", "X3")
    assert sorted(loopgain.channel_drivers(flat, "ota", "oap")) == ["X0", "X7"]


def test_a_switch_to_a_port_is_no_driver():
    turned = FOLDED.replace("XMP5 oap pcas pp", "XMP5 oap pcas outp")
    assert loopgain.channel_drivers(turned, "ota", "oap") == ["XMN3"]


def test_drivers_refuse_a_net_without_any_or_a_missing_cell():
    with pytest.raises(loopgain.LoopError, match="no transistor"):
        loopgain.channel_drivers(FOLDED, "ota", "lsp_missing")
    with pytest.raises(loopgain.LoopError):
        loopgain.channel_drivers(FOLDED, "nokit_ota", "oap")
    with pytest.raises(loopgain.LoopError):
        loopgain.channel_drivers(FOLDED.replace(".ends", ""), "ota", "oap")


# ----------------------------------------------------------------------------
# Return ratio
# ----------------------------------------------------------------------------

def _two_pole(frequency):
    """The behavioural loop of tests/cases/loop_two_pole.cir: gm into R1 || C1, then Rf and Cf."""
    s = 2j * np.pi * frequency
    gm, r1, c1, rf, cf = 1e-3, 100e3, 1e-12, 10e3, 2e-12
    load = rf + 1 / (s * cf)
    out = 1 / (1 / r1 + s * c1 + 1 / load)
    return gm * out * (1 / (s * cf)) / load


def _injections(frequency):
    """Tian's four traces for a driver gm with output impedance z_d and a load z_l feeding back h."""
    s = 2j * np.pi * frequency
    gm, z_d, z_l, h = 2e-3, 1 / (1 / 50e3 + s * 0.5e-12), 20e3 + 1 / (s * 1e-12), 1 / (1 + s * 1e-8)
    # voltage injected: v_load = v_drv + 1, v_drv = -gm h v_load z_d (current of z_l returns through the probe)
    loaded = 1 / (1 + gm * h * z_d + z_d / z_l)
    driven = loaded - 1
    # current injected into the load node: v = z_d || z_l (1 - gm h v ... )
    node = 1 / (1 / z_d + 1 / z_l + gm * h)
    driver_current = -(node / z_d + gm * h * node)
    expected = gm * h / (1 / z_d + 1 / z_l)
    return driven, loaded, driver_current, np.ones_like(frequency), expected


def test_return_ratio_recovers_a_bilateral_loop():
    frequency = np.logspace(3, 10, 200)
    driven, loaded, current, injected, expected = _injections(frequency)
    ratio = loopgain.return_ratio(driven, loaded, current, injected)
    assert np.allclose(ratio, expected, rtol=1e-6)


def test_return_ratio_refuses_garbled_traces():
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio([1, np.nan], [1, 2], [1, 2], [1, 1])
    with pytest.raises(loopgain.LoopError):
        loopgain.return_ratio([], [], [], [])


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

def test_margin_of_one_pole():
    frequency = np.logspace(0, 10, 2001)
    ratio = 100 / (1 + 1j * frequency / 1e6)
    degrees, crossing = loopgain.margin(frequency, ratio)
    assert degrees == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.05)
    assert crossing == pytest.approx(1e6 * np.sqrt(100**2 - 1), rel=0.01)


def test_margin_of_two_poles_and_of_the_inverted_loop():
    frequency = np.logspace(0, 10, 4001)
    ratio = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    degrees, _ = loopgain.margin(frequency, ratio)
    fine = np.logspace(6, 8, 200001)
    exact = 1000 / ((1 + 1j * fine / 1e4) * (1 + 1j * fine / 1e7))
    at = np.argmin(np.abs(np.abs(exact) - 1))
    assert degrees == pytest.approx(180 + np.degrees(np.angle(exact[at])), abs=0.2)
    assert 45 < degrees < 60
    inverted, _ = loopgain.margin(frequency, -ratio)
    assert inverted < 0 or inverted > 180


def _two_crossings(low_phase, high_phase):
    """|T| falls through 1 at 1 kHz, rises at 100 kHz and falls again at 10 MHz."""
    frequency = np.logspace(0, 10, 2001)
    decade = np.log10(frequency)
    magnitude = 10 ** np.interp(decade, [0, 3, 5, 7, 10], [1, 0, -0.5, 0, -1])
    magnitude[(decade > 3) & (decade < 5)] = 10 ** (-0.25)
    magnitude[(decade >= 5) & (decade < 7)] = 10 ** (np.interp(decade[(decade >= 5) & (decade < 7)], [5, 5.01, 7], [-0.25, 0.5, 0]))
    phase = np.where(frequency < 1e6, low_phase, high_phase)
    return frequency, magnitude * np.exp(1j * np.radians(phase))


def test_margin_takes_the_worst_of_two_crossings_in_either_order():
    late_worse = loopgain.margin(*_two_crossings(-60, -150))
    early_worse = loopgain.margin(*_two_crossings(-150, -60))
    assert late_worse[0] == pytest.approx(30, abs=0.01)
    assert late_worse[1] > 1e6
    assert early_worse[0] == pytest.approx(30, abs=0.01)
    assert early_worse[1] < 1e6


def test_margin_refuses_a_loop_without_crossing_or_with_bad_data():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(loopgain.LoopError, match="never falls"):
        loopgain.margin(frequency, 0.5 / (1 + 1j * frequency))
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(frequency[::-1], 100 / (1 + 1j * frequency))
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(frequency, np.full(100, np.nan))
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(frequency[:50], 100 / (1 + 1j * frequency))


# ----------------------------------------------------------------------------
# The runner on a behavioural loop
# ----------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runner_matches_the_analytic_margin(tmp_path):
    cell_text = (ROOT / "tests/cases/loop_two_pole.cir").read_text()
    netlist = tmp_path / "cells.spice"
    circuit = tmp_path / "circuit.cir"
    body = cell_text.split("xdut", 1)
    netlist.write_text(body[0])
    circuit.write_text("xdut" + body[1])
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header)}
    script = ("from benches import loop; loop.main(circuit=%r, cell='amp', instance='xdut', "
              "breaks={'outp': ['xdrivep', 'routp', 'coutp'], 'outn': ['xdriven', 'routn', 'coutn']})" % str(circuit))
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    frequency = np.logspace(0, 10, 400001)
    exact = _two_pole(frequency)
    at = np.argmin(np.abs(np.abs(exact) - 1))
    expected = 180 + np.degrees(np.angle(exact[at]))
    assert float(figures["pm_dm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(figures["pm_cm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(figures["ugf_dm_mhz"]) == pytest.approx(frequency[at] / 1e6, rel=0.02)


def test_margin_ignores_noise_far_below_the_crossover():
    frequency = np.logspace(0, 10, 4001)
    ratio = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 3e7))
    clean, _ = loopgain.margin(frequency, ratio)
    noisy = ratio.copy()
    noisy[:40] *= np.exp(1j * np.linspace(0, 7 * np.pi, 40))
    assert loopgain.margin(frequency, noisy)[0] == pytest.approx(clean, abs=1e-9)
    assert 0 < clean < 180
