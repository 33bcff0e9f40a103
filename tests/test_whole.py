# ----------------------------------------------------------------------------
# test_whole.py   readings of a whole-circuit run
# ----------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from benches import whole
from measure import bitstream

CURRENTS = {"vsupply": -0.5e-3, "vrefp": -36e-6, "vrefn": 36e-6, "vvcm": 0.0}


def _folder(tmp_path, currents=CURRENTS, code_switch=1e-6, glitch_at=None):
    """A run folder with a 2 MHz clock sampled every 5 ns, a bitstream of +1, code lines 13 then 12 (sign set),
    and a chop output toggling every 2.5 us, with a 20 ns glitch where asked."""
    time = np.arange(0, 12e-6, 5e-9)
    clock = np.where(time % 500e-9 < 250e-9, 1.8, 0.0)
    bit = np.full(time.size, 1.8)
    done = np.where(time >= code_switch, 1.8, 0.0)
    magnitude = np.where(time < code_switch, 13, 12)
    codes = [np.where((magnitude >> k) & 1, 1.8, 0.0) for k in range(4)]
    chop = np.where(((time - 0.4e-6) // 2.5e-6) % 2 == 0, 1.8, 0.0)
    if glitch_at is not None:
        pulse = (time >= glitch_at) & (time < glitch_at + 20e-9)
        chop[pulse] = 1.8 - chop[pulse]
    columns = [clock, bit, done, np.full(time.size, 1.8), codes[3], codes[2], codes[1], codes[0], chop]
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(tmp_path / "traces.txt", table)
    (tmp_path / "ngspice.log").write_text("".join(f"i_{name} = {value:e} from= 1e-06 to= 3e-06\n" for name, value in currents.items()))
    return tmp_path


def test_power_is_delivered_power_with_its_sign(tmp_path):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    assert run.power_mw() == pytest.approx(0.9 + 1.35 * 0.036 - 0.45 * 0.036)
    flipped = whole.Run(_folder(tmp_path, {name: -value for name, value in CURRENTS.items()}), 1.8, 0.0, 6)
    assert flipped.power_mw() == pytest.approx(-run.power_mw())


def test_code_is_read_where_asked(tmp_path):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    assert run.code(0.5e-6) == (1, 13)
    assert run.code(2.0e-6) == (1, 12)
    assert run.rise("v(done)") == pytest.approx(1e-6, abs=5e-9)


def test_bits_between_times(tmp_path):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    bits = run.bits(0.0, 3e-6)
    assert bits.size == 6 and np.all(bits == 1)


def test_missing_or_doubled_current_fails(tmp_path):
    folder = _folder(tmp_path)
    (folder / "ngspice.log").write_text("i_vsupply = -5e-4\n")
    with pytest.raises(bitstream.BitstreamError):
        whole.Run(folder, 1.8, 0.0, 6)
    (folder / "ngspice.log").write_text("".join(f"i_{name} = 1e-6\n" for name in CURRENTS) + "i_vrefp = 2e-6\n")
    with pytest.raises(bitstream.BitstreamError):
        whole.Run(folder, 1.8, 0.0, 6)


def test_missing_traces_fail(tmp_path):
    folder = _folder(tmp_path)
    (folder / "traces.txt").unlink()
    with pytest.raises(bitstream.BitstreamError):
        whole.Run(folder, 1.8, 0.0, 6)


def test_chop_every_half_period_passes(tmp_path):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    assert run.check_chop(0.0) == 5


def test_chop_glitch_fails(tmp_path):
    run = whole.Run(_folder(tmp_path, glitch_at=6.0e-6), 1.8, 0.0, 6)
    with pytest.raises(bitstream.BitstreamError, match="off its half period"):
        run.check_chop(0.0)
    assert run.check_chop(7.0e-6) == 2


def _deck(folder, line):
    (folder / "whole.sp").write_text(f"* whole circuit on transistors\n{line}\n.end\n")


def test_input_is_read_back_from_the_deck_that_ran(tmp_path):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    _deck(tmp_path, ".param vin_mv=-7.3 offset_mv=0.0 search=0 supply_ramp=1.0u")
    assert run.input_mv() == pytest.approx(-7.3)


@pytest.mark.parametrize("line", [None, ".param vin_mv=minus offset_mv=0.0", ".param offset_mv=0.0",
                                  ".param vin_mv=5.0\n.param vin_mv=5.0"])
def test_missing_or_garbled_input_fails(tmp_path, line):
    run = whole.Run(_folder(tmp_path), 1.8, 0.0, 6)
    if line is not None:
        _deck(tmp_path, line)
    with pytest.raises(bitstream.BitstreamError):
        run.input_mv()


FAKE_NGSPICE = """#!{python}
import os, shutil, sys, time
start = time.process_time()
while time.process_time() - start < {burn}:
    pass
source = os.environ["FAKE_RUN"]
shutil.copy(os.path.join(source, "traces.txt"), "traces.txt")
sys.stdout.write(open(os.path.join(source, "ngspice.log")).read())
"""


def test_each_run_counts_its_own_cpu_time(tmp_path, monkeypatch):

    (tmp_path / "made").mkdir()
    made = _folder(tmp_path / "made")
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(FAKE_NGSPICE.format(python=sys.executable, burn=0.4))
    (tool / "ngspice").chmod(0o755)
    controller = tmp_path / "controller.vvp"
    controller.write_text("")
    monkeypatch.setattr(whole, "CONTROLLER", controller)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_RUN", str(made))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")

    def job(name):
        return whole.run(5.0, 0.0, 0, 3.0, 1.0, supply_ramp_us=0.0, folder=tmp_path / name)

    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(job, ["first", "second"]))
    # two runs of 0.4 s each side by side: neither may count the other's
    for run in runs:
        assert 0.3 < run.cpu_seconds < 0.7
    assert runs[0].input_mv() == pytest.approx(5.0)
