# ----------------------------------------------------------------------------
# test_logic.py   controller bench and reset test runs
# ----------------------------------------------------------------------------
import re

import pytest

from benches import logic

PLANT = """`timescale 1ns/1ps
module modulator (input real inp, input real inn, input logic clk, input logic reset,
                  input logic chop, input logic rz, input logic [4:0] code, output logic bitstream);
{body}
endmodule
"""


def _plant(tmp_path, body):
    """A file list holding one plant module, and a parameter file."""
    source = tmp_path / "plant.sv"
    source.write_text(PLANT.format(body=body))
    file_list = tmp_path / "files.f"
    file_list.write_text(f"{source}\n")
    parameters = tmp_path / "plant.params"
    parameters.write_text("step_ns 50\n")
    return file_list, parameters


def _controller(tmp_path, old, new):
    text = logic.CONTROLLER.read_text()
    assert text.count(old) == 1
    path = tmp_path / "controller.sv"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------
def test_figure_is_read_by_name():
    text = "FAIL code at 1.0 ns: expected 3, got 2\nunknown_outputs = 7\nfailures = 12\n"
    assert logic.figure(text, "failures") == 12
    assert logic.figure(text, "unknown_outputs") == 7


@pytest.mark.parametrize("text", ["", "failures = 2\nfailures = 2\n", "failures = 1.5\n",
                                  "failures = -3\n", "failures = x\n", "failures =\n"])
def test_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def test_reset_test_of_the_controller_finds_no_unknown(tmp_path):
    text, name, value = logic.reset_test(tmp_path)
    assert (name, value) == ("unknown_outputs", 0)
    assert "unknown at" not in text


def test_reset_test_counts_an_unreset_done(tmp_path):
    # done is unknown at the reset instant, at the 8 edges under rst_n and at
    # the 18 edges of the hold before its 10th falling edge sets done
    controller = _controller(tmp_path, "      done       <= 1'b0;\n", "")
    text, _, value = logic.reset_test(tmp_path, controller)
    assert value == 27
    assert "done x" in text


def test_compile_error_fails(tmp_path):
    controller = _controller(tmp_path, "endmodule", "")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.reset_test(tmp_path, controller)


# ----------------------------------------------------------------------------
# Bench around a plant
# ----------------------------------------------------------------------------
def test_bench_counts_every_search_on_a_stuck_bitstream(tmp_path):
    # Every search then ends on code +15, which no point of the sweep expects,
    # while the chop, rz, reset and done checks all pass.
    file_list, parameters = _plant(tmp_path, "  assign bitstream = 1'b1;")
    text, name, value = logic.bench(tmp_path / "run", file_list=file_list, parameters=parameters)
    searches = re.findall(r"(?m)^search at .* ends on code \+15 \(11111\)$", text)
    assert name == "failures"
    assert len(searches) > 40
    assert value == len(searches)
    assert len(re.findall(r"(?m)^FAIL code ", text)) == value


def test_fatal_in_the_plant_fails(tmp_path):
    file_list, parameters = _plant(tmp_path, "  initial #1 $fatal(1, \"plant: no parameters\");")
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.bench(tmp_path / "run", file_list=file_list, parameters=parameters)


def test_missing_model_files_fail(tmp_path):
    file_list, parameters = _plant(tmp_path, "  assign bitstream = 1'b1;")
    with pytest.raises(logic.LogicError, match="missing"):
        logic.bench(tmp_path / "run", file_list=tmp_path / "none.f", parameters=parameters)
    with pytest.raises(logic.LogicError, match="missing"):
        logic.bench(tmp_path / "run", file_list=file_list, parameters=tmp_path / "none.params")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_prints_the_figure_alone_and_last(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["logic", "reset"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "unknown_outputs = 0"
    assert not any(" = " in line for line in lines[:-1])


def test_command_without_a_folder_or_mode_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["logic", "reset"]) != 0
    assert logic.main(["logic", "sweep", "/tmp"]) != 0
    assert logic.main(["logic"]) != 0


def test_failed_compile_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "CONTROLLER", tmp_path / "absent.sv")
    assert logic.main(["logic", "reset"]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
