# ----------------------------------------------------------------------------
# test_model.py   model characterisation, bit files and the agreement figure
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import characterise, function, model_run


# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------
def test_figures_reads_meas_and_echo_lines():
    text = "tau_ns = 1.54e+01\nat_one_pct          =  1.319470e-06\nsupply = -3.2e-04 from= 7e-07 to= 9e-07\ngap_rz_ns = 123.3\ngap_rz_ns = 121.0\n"
    found = characterise.figures(text)
    assert found["tau_ns"] == [15.4]
    assert found["at_one_pct"] == [1.31947e-06]
    assert found["gap_rz_ns"] == [123.3, 121.0]
    assert "supply" not in found


def test_missing_figure_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise._one({}, "phase", "te_ns")


# ----------------------------------------------------------------------------
# Two-part settling from the CCIA's return
# ----------------------------------------------------------------------------
def settle_figures(monkeypatch, tau, at_one_pct_ns, area):
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: {
        "tau_ns": [tau], "at_one_pct": [(1250.0 + at_one_pct_ns) * 1e-9], "area_ns": [area], "pulse_mv": [-354.8]})
    monkeypatch.setattr(characterise, "_body", lambda deck: [])
    return characterise.settling(None)


def test_settling_known_answer(monkeypatch):
    # a slow part of 0.9 at 15 ns and a fast part of 0.1 at 5 ns
    tau, share, fast = 15.0, 0.9, 5.0
    at_one_pct_ns = tau * math.log(share / 0.01)
    found = settle_figures(monkeypatch, tau, at_one_pct_ns, share * tau + (1 - share) * fast)
    assert found["ccia_slow_share"] == pytest.approx(share, rel=1e-6)
    assert found["ccia_tau_fast_ns"] == pytest.approx(fast, rel=1e-6)
    assert found["ccia_dac_gain"] == pytest.approx(0.3942, rel=1e-3)


def test_settling_without_a_fast_part_fails(monkeypatch):
    # an area below the slow part alone leaves no positive fast time constant
    with pytest.raises(characterise.CharacteriseError):
        settle_figures(monkeypatch, 15.0, 15.0 * math.log(90.0), 12.0)


def test_front_end_noise_adds_integrator_behind_gain(monkeypatch):
    printed = {"ccia_noise": {"gain_200khz": [10.0], "vn_nv": [16.0, 15.0], "poly_noise_ratio": [1.0]},
               "integrator1_noise": {"vn_int1_nv": [120.0]},
               "ccia_pseudo": {"pseudo_tau_us": [2.0e5]}}
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: printed[name])
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    found = characterise.front_end(None)
    assert found["noise_nv"] == pytest.approx(20.0)
    assert found["ccia_gain"] == 10.0
    assert found["pseudo_tau_us"] == 2.0e5


# ----------------------------------------------------------------------------
# Bit files and parameter files
# ----------------------------------------------------------------------------
def test_read_bits_with_header(tmp_path):
    path = tmp_path / "run.bits"
    path.write_text("# done_ns 236000.0 code 28\n0110\n")
    bits, header = model_run.read_bits(path, 4)
    assert list(bits) == [-1, 1, 1, -1]
    assert header == {"done_ns": 236000.0, "code": 28.0}


@pytest.mark.parametrize("text", ["0110\n", "01x01\n", ""])
def test_read_bits_garbled_fails(tmp_path, text):
    path = tmp_path / "run.bits"
    path.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.read_bits(path, 5)


def test_read_params_skips_comments(tmp_path):
    path = tmp_path / "run.params"
    path.write_text("# header\nte_ns  28.0  # measured\nstep_ns 50\n")
    assert model_run.read_params(path) == {"te_ns": 28.0, "step_ns": 50.0}


# ----------------------------------------------------------------------------
# Agreement figure of the function bench
# ----------------------------------------------------------------------------
class FakeRun:
    cpu_seconds = 10.0
    clocks = 10

    def bits(self, start, stop):
        return np.array([1, -1] * 40)

    def power_mw(self):
        return 0.98


def test_agreement_is_model_minus_transistors(monkeypatch, capsys):
    monkeypatch.setattr(function.whole, "run", lambda *args: FakeRun())
    monkeypatch.setattr(function, "model_reading", lambda: 0.1)
    assert function.main() == 0
    out = capsys.readouterr().out
    # the transistor bits read 0 mV, the model 0.1 mV: +1% of 10 mV
    assert "agreement_pct_fs = 1.0000" in out


def test_model_failure_keeps_transistor_figures(monkeypatch, capsys):
    def broken():
        raise model_run.ModelError("iverilog failed")
    monkeypatch.setattr(function.whole, "run", lambda *args: FakeRun())
    monkeypatch.setattr(function, "model_reading", broken)
    assert function.main() == 0
    out = capsys.readouterr().out
    assert "mean_mv = 0.0000" in out and "power_mw = 0.9800" in out
    assert "agreement_pct_fs" not in out and "iverilog failed" in out


@pytest.mark.parametrize("gaps", [[123.3, 121.0], [121.0, 123.3]])
def test_phase_takes_the_smaller_gap(monkeypatch, gaps):
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: {
        "te_ns": [28.0], "dac_width_ns": [249.7], "gap_rz_ns": gaps, "gap_dac_ns": [120.3]})
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    assert characterise.phase(None)["gap_rz_ns"] == 121.0


@pytest.mark.parametrize("ratio", [0.0, 0.5, 2.0])
def test_front_end_fails_without_poly_noise(monkeypatch, ratio):
    printed = {"ccia_noise": {"gain_200khz": [10.0], "vn_nv": [16.0], "poly_noise_ratio": [ratio]},
               "integrator1_noise": {"vn_int1_nv": [120.0]},
               "ccia_pseudo": {"pseudo_tau_us": [2.0e5]}}
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: printed[name])
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    with pytest.raises(characterise.CharacteriseError):
        characterise.front_end(None)


@pytest.mark.parametrize("gap_dac", [130.0, 123.0])
def test_phase_gaps_must_leave_a_break(monkeypatch, gap_dac):
    # 500 - 249.7 - 121.0 - gap_dac: -0.7 ns (edges overlap) and 6.3 ns (a break)
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: {
        "te_ns": [28.0], "dac_width_ns": [249.7], "gap_rz_ns": [121.0], "gap_dac_ns": [gap_dac]})
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    if gap_dac > 129.3:
        with pytest.raises(characterise.CharacteriseError):
            characterise.phase(None)
    else:
        assert characterise.phase(None)["gap_dac_ns"] == gap_dac
