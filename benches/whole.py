# ----------------------------------------------------------------------------
# whole.py   one transient of the whole circuit on transistors
# ----------------------------------------------------------------------------
"""Runs benches/whole_circuit.cir through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

The controller comes from build/rtl/controller.vvp; ngspice lowers the case of
a d_cosim path, so the file is linked into the run folder under a plain name.
"""

import os
import re
import subprocess
from pathlib import Path

from measure import bitstream, offset

ROOT = Path(__file__).resolve().parents[1]

# Every run powers up from 0 V: the operating point is then taken with the
# supply at zero, which converges at every corner, and the controller holds
# the IP in reset until 2 us after the ramp. With the supply up at the
# operating point, ngspice solves it with the controller's outputs low (it
# evaluates no d_cosim model there), and at slow_cold the transient fallback
# failed with the CCIA and integrators out of reset.
SUPPLY_RAMP_US = 1.0
CONTROLLER = ROOT / "build/rtl/controller.vvp"
SOURCES = {"vsupply": "vdd", "vrefp": 1.35, "vrefn": 0.45, "vvcm": 0.90}
TRACES = ["v(clk)", "v(bitstream)", "v(done)", "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)",
          "v(xmodulator.chop_p)"]
RELEASE_US = 2.0  # the controller leaves reset 2 us after the supply ramp
CLOCK_S = 500e-9  # the bench's 2 MHz clock
CHOP_HALF_PERIOD_S = bitstream.CHOP_CLOCKS / 2 * CLOCK_S  # the controller's chop divider

# ngspice drops trtol to 1 beside the controller's d_cosim; xtrtol sets it.
# At 2 the readings stay within 0.02 mV of trtol 1 at 2.4 times its speed,
# and the phase generator's 100 fF storage nodes keep their states; at 7 the
# +5 mV reading moved by 0.035 mV (design review, section 2). REFERENCE is
# what d_cosim forces, for the solver comparison only.
SOLVER = "method=trap klu xtrtol=2"
REFERENCE = "method=trap klu"


class Run:
    """Traces and figures of one run."""

    def __init__(self, folder, vdd, cpu_seconds, clocks):
        self.folder = folder
        self.vdd = vdd
        self.cpu_seconds = cpu_seconds
        self.clocks = clocks
        columns = bitstream.read_table(folder / "traces.txt", len(TRACES))
        self.time = columns[0]
        self.traces = dict(zip(TRACES, columns[1:]))
        log = (folder / "ngspice.log").read_text(errors="replace")
        self.currents = {}
        for name in SOURCES:
            found = re.findall(rf"(?m)^i_{name}\s*=\s*(\S+)", log)
            if len(found) != 1:
                raise bitstream.BitstreamError(f"the log holds {len(found)} values of i_{name}")
            self.currents[name] = float(found[0])

    def power_mw(self):
        """Power delivered by the supply and the three reference sources, averaged."""
        volts = {name: (self.vdd if level == "vdd" else level) for name, level in SOURCES.items()}
        return -sum(volts[name] * self.currents[name] for name in SOURCES) * 1e3

    def bits(self, start, stop):
        """Bits at the falling clock edges between two times."""
        levels, edges = bitstream.sample(self.time, self.traces["v(clk)"], self.traces["v(bitstream)"], self.vdd / 2)
        return levels[(edges > start) & (edges < stop)]

    def check_chop(self, start):
        """Fail unless the phase generator's chop output toggles every half chop period after start."""
        return offset.check_chop(self.time, self.traces["v(xmodulator.chop_p)"], self.vdd / 2,
                                 half_period=CHOP_HALF_PERIOD_S, start=start)

    def input_mv(self):
        """Bridge signal of the deck that ran, read back from its .param line."""
        deck = self.folder / "whole.sp"
        if not deck.is_file():
            raise bitstream.BitstreamError(f"{deck} is missing")
        found = re.findall(r"(?m)^\.param\s.*\bvin_mv=(\S+)", deck.read_text())
        if len(found) != 1:
            raise bitstream.BitstreamError(f"{deck} sets vin_mv {len(found)} times")
        try:
            return float(found[0])
        except ValueError:
            raise bitstream.BitstreamError(f"{deck} sets vin_mv to {found[0]}") from None

    def rise(self, trace):
        found = bitstream.crossings(self.time, self.traces[trace], self.vdd / 2, falling=False)
        if found.size == 0:
            raise bitstream.BitstreamError(f"{trace} never rises")
        return float(found[0])

    def code(self, at):
        """(sign, magnitude) of the offset code driven into the IP at a time."""
        levels = [float(bitstream.np.interp(at, self.time, self.traces[f"v(code{bit})"])) > self.vdd / 2 for bit in range(5)]
        return int(levels[4]), sum(int(level) << bit for bit, level in enumerate(levels[:4]))


def run(vin_mv, offset_mv, search, tstop_us, power_from_us, supply_ramp_us=SUPPLY_RAMP_US, folder=None,
        solver=SOLVER):
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not CONTROLLER.is_file():
        raise SystemExit(f"{CONTROLLER} is missing: run make rtl")
    link = folder / "controller.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)

    measures = [f"meas tran i_{name} avg i({name}) from={power_from_us}u to={tstop_us}u" for name in SOURCES]
    deck = [
        "* whole circuit on transistors",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".options {solver}",
        f".param vin_mv={vin_mv} offset_mv={offset_mv} search={search} supply_ramp={supply_ramp_us}u",
        f".include {ROOT / 'benches/whole_circuit.cir'}",
        f".save {' '.join(TRACES)} " + " ".join(f"i({name})" for name in SOURCES),
        ".control",
        f"tran 10n {tstop_us}u",
        *measures,
        f"wrdata traces.txt {' '.join(TRACES)}",
        ".endc",
        ".end",
    ]
    (folder / "whole.sp").write_text("\n".join(deck) + "\n")
    # CPU time of this ngspice alone: the children's total of the process
    # would also count a run that another thread finished meanwhile.
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "whole.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*(\berror\b|aborted|timestep too small|singular matrix).*$", text)
    if returncode or trouble:
        raise SystemExit(f"ngspice failed in {folder}: {trouble[0] if trouble else returncode}")
    cpu = usage.ru_utime + usage.ru_stime
    result = Run(folder, vdd, cpu, tstop_us / 0.5)
    result.check_chop((supply_ramp_us + RELEASE_US) * 1e-6)
    return result
