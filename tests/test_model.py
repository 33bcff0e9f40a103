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
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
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
# Shortened controls of the characterisation decks
# ----------------------------------------------------------------------------
def words_after(control, keyword):
    return next(line.split()[1:] for line in control.splitlines() if line.startswith(keyword + " "))


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def windows(control):
    found = []
    for line in control.splitlines():
        if " avg " in line:
            words = dict(word.split("=") for word in line.split() if "=" in word)
            found.append((seconds(words["from"]), seconds(words["to"])))
    return found


def test_span_windows_hold_whole_chop_periods_inside_the_run():
    control = characterise.SPAN_CONTROL
    stop = seconds(words_after(control, "tran")[1])
    period = 2 * characterise.CHOP_HALF_PERIOD_NS * 1e-9
    assert len(windows(control)) == 4
    for start, end in windows(control):
        assert (end - start) / period == pytest.approx(round((end - start) / period))
        assert end - start >= period * (1 - 1e-9) and end <= stop * (1 + 1e-9)


def test_chop_loss_indexes_its_own_print_step():
    # the index arithmetic assumes the linearized step equals the print step
    assert seconds(words_after(characterise.CHOP_LOSS_CONTROL, "let step")[-1]) == \
        seconds(words_after(characterise.CHOP_LOSS_CONTROL, "tran")[0])
    assert seconds(words_after(characterise.CHOP_LOSS_CONTROL, "tran")[1]) >= 5e-6 + 2.5e-6 + 1.3e-6


@pytest.mark.parametrize("group, name, figures", [
    ("phase_short", "phase", {"te_ns": 28.0, "dac_width_ns": 249.8, "gap_rz_ns": 125.0, "gap_dac_ns": 118.5}),
    ("settling_short", "ccia_settle", {"tau_ns": 15.4, "at_one_pct": 1.3195e-6, "area_ns": 14.5, "pulse_mv": -354.8}),
    ("chop_loss_short", "integrator1_eps", {"eps_pct": 0.017}),
    ("offset_span_short", "offset_dac", {"span_mv": 11.27, "code0_uv": -17.8}),
])
def test_group_runs_the_bench_circuit_with_its_own_control(monkeypatch, group, name, figures):
    sent = {}

    def run_deck(deck_name, lines, folder):
        sent[deck_name] = lines
        return {figure: [value] for figure, value in figures.items()}
    monkeypatch.setattr(characterise, "run_deck", run_deck)
    monkeypatch.setattr(characterise, "_body", lambda deck: ["* circuit", ".control", "tran 1n 1u", ".endc"])
    characterise.SHORT_GROUPS[group](None)
    lines = sent[name]
    assert lines[0] == "* circuit" and lines.count(".control") == 1 and "tran 1n 1u" not in lines
    text = "\n".join(lines)
    for figure in figures:
        assert f"echo {figure} = " in text or f"meas tran {figure} " in text


@pytest.mark.parametrize("group", ["settling", "chop_loss", "offset_span"])
def test_full_and_short_groups_give_the_same_parameters(monkeypatch, group):
    printed = {"tau_ns": [15.4], "at_one_pct": [1.3195e-6], "area_ns": [14.5], "pulse_mv": [-354.8],
               "eps_pct": [0.017, 0.016], "span_mv": [11.27, 11.28], "code0_uv": [-17.8]}
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: printed)
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    full = characterise.GROUPS[group](None)
    assert characterise.SHORT_GROUPS[f"{group}_short"](None) == full
    assert full.get("int1_eps_pct", 0.017) == 0.017 and full.get("offset_span_mv", 11.27) == 11.27


def test_short_phase_run_differs_only_in_its_step():
    assert characterise.PHASE_SHORT_CONTROL != characterise.PHASE_CONTROL
    assert characterise.PHASE_SHORT_CONTROL.replace("tran 5n", "tran 0.5n") == characterise.PHASE_CONTROL


def test_short_group_can_be_asked_for_by_name(monkeypatch):
    monkeypatch.setitem(characterise.SHORT_GROUPS, "chop_loss_short", lambda folder: {"int1_eps_pct": 0.017})
    assert characterise.characterise(["chop_loss_short"], None) == {"int1_eps_pct": 0.017}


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

    def input_mv(self):
        return 5.0


def test_agreement_is_model_minus_transistors(monkeypatch, capsys):
    monkeypatch.setattr(function.whole, "run", lambda *args: FakeRun())
    monkeypatch.setattr(function, "model_reading", lambda vin_mv: 0.1)
    assert function.main() == 0
    out = capsys.readouterr().out
    # the transistor bits read 0 mV, the model 0.1 mV: +1% of 10 mV
    assert "agreement_pct_fs = 1.0000" in out


def test_model_failure_keeps_transistor_figures(monkeypatch, capsys):
    def broken(vin_mv):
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


# ----------------------------------------------------------------------------
# Groups of the loop filter, the CCIA's clip and the quantizer
# ----------------------------------------------------------------------------
def fake_decks(monkeypatch, printed, crossovers=None):
    monkeypatch.setattr(characterise, "run_deck", lambda name, lines, folder: printed[name])
    monkeypatch.setattr(characterise, "_body", lambda deck: [".control"])
    monkeypatch.setattr(characterise, "loop_crossover_mhz",
                        lambda name, circuit, cell, instance, breaks, folder: (crossovers or {})[cell])


def test_integrators_take_gain_swing_and_crossover_of_their_own_ota(monkeypatch):
    printed = {"integrator1_swing": {"ota_gain_db": [67.3], "swing_v": [0.649]},
               "integrator2_swing": {"ota_gain_db": [48.3], "swing_v": [0.523]}}
    fake_decks(monkeypatch, printed, {"ota_miller": 17.4, "ota_folded": 26.8})
    assert characterise.integrator1(None) == {"ota1_gain_db": 67.3, "ota1_ugf_mhz": 17.4, "int1_swing_v": 0.649}
    assert characterise.integrator2(None) == {"ota2_gain_db": 48.3, "ota2_ugf_mhz": 26.8, "int2_swing_v": 0.523}


@pytest.mark.parametrize("swings", [[0.524, 0.510], [0.510, 0.524]])
def test_ccia_clip_is_the_smaller_swing_differential(monkeypatch, swings):
    fake_decks(monkeypatch, {"ccia_swing": {"swing_v": swings}})
    assert characterise.ccia_clip(None)["ccia_clip_v"] == pytest.approx(1.020)


def test_quantizer_groups(monkeypatch):
    fake_decks(monkeypatch, {"quantizer": {"delay_ns": [1.38]}, "quantizer_offset": {"offset_mv": [-0.25]}})
    assert characterise.quantizer_delay(None) == {"quantizer_delay_ns": 1.38}
    assert characterise.quantizer_offset(None) == {"quantizer_offset_mv": -0.25}


@pytest.mark.parametrize("group, printed", [
    ("integrator1", {"integrator1_swing": {"ota_gain_db": [67.3]}}),
    ("integrator2", {"integrator2_swing": {"swing_v": [0.5]}}),
    ("ccia_clip", {"ccia_swing": {"gain_zero": [10.5]}}),
    ("quantizer_offset", {"quantizer_offset": {"trip_up_mv": [0.05]}}),
    ("residual", {"residual": {}}),
])
def test_group_without_its_figure_fails(monkeypatch, group, printed):
    fake_decks(monkeypatch, printed, {"ota_miller": 17.4, "ota_folded": 26.8})
    with pytest.raises(characterise.CharacteriseError):
        characterise.GROUPS[group](None)


def test_unknown_group_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.characterise(["phase", "integrator3"], None)


def test_characterise_counts_each_group(monkeypatch):
    monkeypatch.setitem(characterise.GROUPS, "passives", lambda folder: {"r1c1_ns": 320.0})
    costs = {}
    assert characterise.characterise(["passives"], None, costs) == {"r1c1_ns": 320.0}
    assert list(costs) == ["passives"] and costs["passives"] >= 0.0


def test_loop_crossover_reads_the_differential_runs(monkeypatch, tmp_path):
    # T = 1000 / (j f / 1 MHz): |T| falls through 1 at 1 GHz in the DM runs,
    # at 10 MHz in the CM runs
    frequency = np.logspace(5, 10, 201)

    def fake_ratios(folder):
        return {"dm": (frequency, 1000.0 / (1j * frequency / 1e6)), "cm": (frequency, 10.0 / (1j * frequency / 1e6))}

    class Done:
        returncode = 0

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setattr(characterise.loopgain, "break_nets", lambda text, cell, breaks: "")
    monkeypatch.setattr(characterise.subprocess, "run", lambda *args, **kwargs: Done())
    monkeypatch.setattr(characterise.loop, "ratios", fake_ratios)
    found = characterise.loop_crossover_mhz("loop", "benches/integrator1_loop.cir", "ota_miller", "xdut.xota",
                                            {"outp": ["XM6"], "outn": ["XM7"]}, tmp_path)
    assert found == pytest.approx(1000.0, rel=1e-3)


# ----------------------------------------------------------------------------
# Parameters of a corner run
# ----------------------------------------------------------------------------
NAMES = ["step_ns", "te_ns", "ccia_gain", "quantizer_delay_ns"]
NOMINAL = {"step_ns": 50.0, "te_ns": 28.0, "ccia_gain": 10.5, "quantizer_delay_ns": 1.4}


def test_assemble_takes_measured_exempted_and_settings():
    values = model_run.assemble({"te_ns": 39.4, "ccia_gain": 10.4, "gap_dac_ns": 120.0}, ["quantizer_delay_ns"],
                                NOMINAL, NAMES)
    assert values == {"step_ns": 50.0, "te_ns": 39.4, "ccia_gain": 10.4, "quantizer_delay_ns": 1.4}


def test_unmeasured_parameter_fails_without_falling_back():
    with pytest.raises(model_run.ModelError, match="ccia_gain"):
        model_run.assemble({"te_ns": 39.4}, ["quantizer_delay_ns"], NOMINAL, NAMES)


@pytest.mark.parametrize("measured, typical", [
    ({"te_ns": 39.4, "ccia_gain": 10.4, "quantizer_delay_ns": 1.5}, ["quantizer_delay_ns"]),
    ({"te_ns": 39.4, "ccia_gain": 10.4, "quantizer_delay_ns": 1.5, "tau_in_ns": 4.0}, []),
])
def test_parameter_both_ways_or_unknown_fails(measured, typical):
    with pytest.raises(model_run.ModelError):
        model_run.assemble(measured, typical, NOMINAL, NAMES)


def test_exempted_parameter_missing_from_nominal_fails():
    with pytest.raises(model_run.ModelError):
        model_run.assemble({"te_ns": 39.4, "ccia_gain": 10.4}, ["quantizer_delay_ns"],
                           {"step_ns": 50.0}, NAMES)


def test_model_reads_every_nominal_parameter():
    # the controller's bench runs the whole model on the nominal file alone
    names = model_run.model_parameters()
    assert set(names) == set(model_run.read_params(model_run.NOMINAL))
    assert "ota1_ugf_mhz" in names and "quantizer_offset_mv" in names


@pytest.mark.parametrize("bench", ["model", "model_search", "model_inl", "model_function"])
def test_each_bench_measures_or_exempts_every_parameter(bench):
    module = __import__(f"benches.{bench}", fromlist=["GROUPS", "TYPICAL"])
    measured = dict.fromkeys(group_parameters(module.GROUPS), 1.0)
    values = model_run.assemble(measured, module.TYPICAL, model_run.read_params(model_run.NOMINAL),
                                model_run.model_parameters())
    assert set(values) == set(model_run.model_parameters())


GROUP_NAMES = {
    "phase": ["te_ns", "dac_width_ns", "gap_rz_ns", "gap_dac_ns"],
    "settling": ["ccia_tau_slow_ns", "ccia_slow_share", "ccia_tau_fast_ns", "ccia_dac_gain"],
    "front_end": ["ccia_gain", "noise_nv", "pseudo_tau_us"],
    "chop_loss": ["int1_eps_pct"],
    "offset_span": ["offset_span_mv", "residual_offset_uv"],
    "residual": ["residual_offset_uv"],
    "passives": ["r1c1_ns", "r2c2_ns", "rz_over_r2"],
    "integrator1": ["ota1_gain_db", "ota1_ugf_mhz", "int1_swing_v"],
    "integrator2": ["ota2_gain_db", "ota2_ugf_mhz", "int2_swing_v"],
    "ccia_clip": ["ccia_clip_v"],
    "quantizer_delay": ["quantizer_delay_ns"],
    "quantizer_offset": ["quantizer_offset_mv"],
    "phase_short": ["te_ns", "dac_width_ns", "gap_rz_ns", "gap_dac_ns"],
    "settling_short": ["ccia_tau_slow_ns", "ccia_slow_share", "ccia_tau_fast_ns", "ccia_dac_gain"],
    "chop_loss_short": ["int1_eps_pct"],
    "offset_span_short": ["offset_span_mv", "residual_offset_uv"],
}


def group_parameters(groups):
    return [name for group in groups for name in GROUP_NAMES[group]]


def test_group_names_cover_every_group():
    assert set(GROUP_NAMES) == set(characterise.GROUPS) | set(characterise.SHORT_GROUPS)


@pytest.mark.parametrize("text", ["te_ns 28.0 39.4\n", "te_ns twenty\n", "te_ns\n"])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "run.params"
    path.write_text(text)
    with pytest.raises(model_run.ModelError):
        model_run.read_params(path)


def test_unexpected_model_error_reaches_the_function_bench_as_a_model_error(monkeypatch):
    def broken(groups, typical):
        raise KeyError("SIGNOFF_NETLIST")
    monkeypatch.setattr(function.model_run, "characterised", broken)
    with pytest.raises(model_run.ModelError, match="SIGNOFF_NETLIST"):
        function.model_reading(5.0)



def test_model_reads_the_input_that_the_transistors_ran_at(monkeypatch):
    class Elsewhere(FakeRun):
        def input_mv(self):
            return -7.3

    asked = []
    monkeypatch.setattr(function.whole, "run", lambda *args: Elsewhere())
    monkeypatch.setattr(function, "model_reading", lambda vin_mv: asked.append(vin_mv) or 0.0)
    assert function.main() == 0
    assert asked == [-7.3]
