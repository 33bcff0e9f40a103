# ----------------------------------------------------------------------------
# model_run.py   parameter file, compile and run of the model
# ----------------------------------------------------------------------------
import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from benches import characterise

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "model/nominal.params"
SOURCES = [ROOT / "rtl/controller.sv", ROOT / "benches/model_top.sv"]
PERIOD_NS = 500.0
SEED = 20260101  # noise seed of every model run ("model noise seed")


class ModelError(Exception):
    """The model gave no reading."""


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = line.split()
            values[name] = float(value)
    return values


class Model:
    """The model compiled in a run folder, with the corner's parameters."""

    def __init__(self, folder, measured):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = read_params(NOMINAL)
        unknown = set(measured) - set(self.values) - {"gap_dac_ns"}
        if unknown:
            raise ModelError(f"the model has no parameter {', '.join(sorted(unknown))}")
        self.measured = dict(measured)
        self.values.update({name: value for name, value in measured.items() if name in self.values})
        self.cpu_seconds = 0.0
        self.binary = self.folder / "model.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.binary), "-c", str(ROOT / "model/files.f"),
                               *map(str, SOURCES)], cwd=ROOT, capture_output=True, text=True)
        if done.returncode or not self.binary.is_file():
            raise ModelError(f"iverilog failed: {done.stderr.strip()}")

    def vdfs_mv(self):
        """Input-referred DAC full scale: DAC pulse area over the CCIA's signal gain."""
        values = self.values
        return values["ccia_dac_gain"] * characterise.REFERENCE_MV * values["dac_width_ns"] / PERIOD_NS / values["ccia_gain"]

    def write(self, name, **changes):
        path = self.folder / f"{name}.params"
        values = dict(self.values, **changes)
        lines = ["# model parameters of this run: measured at the corner where marked, else model/nominal.params"]
        for key, value in values.items():
            source = "  # measured" if key in self.measured and key not in changes else ""
            lines.append(f"{key:22s} {value:.6g}{source}")
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, offset_mv=0.0, tone_mv=0.0, tone_hz=0.0, search=0, settle=200, clocks=2000, extra=(), **changes):
        """Bits (+1, -1) at the falling edges, and (done_ns, code) when searching."""
        params = self.write(name, **changes)
        bits_path = self.folder / f"{name}.bits"
        bits_path.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+parameters={params}", f"+seed={SEED}",
                               f"+offset_mv={offset_mv}", f"+tone_mv={tone_mv}", f"+tone_hz={tone_hz}",
                               f"+search={search}", f"+settle={settle}", f"+clocks={clocks}",
                               f"+bits={bits_path}", *extra], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        (self.folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode or "FATAL" in done.stdout + done.stderr or not bits_path.is_file():
            raise ModelError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
        return read_bits(bits_path, clocks)


def read_bits(path, clocks):
    lines = Path(path).read_text().split("\n")
    header = {}
    for line in lines:
        if line.startswith("# "):
            words = line[2:].split()
            header = {words[k]: float(words[k + 1]) for k in range(0, len(words) - 1, 2)}
    text = "".join(line.strip() for line in lines if not line.startswith("#"))
    if len(text) != clocks or set(text) - {"0", "1"}:
        raise ModelError(f"{path}: {len(text)} bits, expected {clocks} of 0 and 1")
    return np.where(np.frombuffer(text.encode(), dtype=np.uint8) == ord("1"), 1, -1), header


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def characterised(groups):
    """The model compiled in the run folder, with the named groups measured at this corner."""
    measured = characterise.characterise(groups, folder())
    for name, value in measured.items():
        print(f"* {name} {value:.6g}")
    return Model(folder() / "model", measured)
