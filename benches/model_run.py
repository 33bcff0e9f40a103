# ----------------------------------------------------------------------------
# model_run.py   parameter file, compile and run of the model
# ----------------------------------------------------------------------------
import os
import re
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

# Solver settings, the same at every corner
SETTINGS = ("step_ns", "chop_phase")

# Printed by a group for a check, read by no block
CHECKED_ONLY = {"gap_dac_ns"}


class ModelError(Exception):
    """The model gave no reading."""


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a name and a number: {line}") from None
    return values


def model_parameters():
    """Names that the model's blocks read, in the order of their files."""
    names = []
    for source in sorted((ROOT / "model").glob("*.sv")):
        for name in re.findall(r'parameters::value\("(\w+)"\)', source.read_text()):
            if name not in names:
                names.append(name)
    if not names:
        raise ModelError("the model's sources read no parameter")
    return names


def assemble(measured, typical, nominal, names):
    """{name: value} for every parameter in names: the settings and the exempted
    (typical) ones from nominal, every other one measured. Anything else fails."""
    unknown = sorted(set(measured) - set(names) - CHECKED_ONLY)
    if unknown:
        raise ModelError(f"the model has no parameter {', '.join(unknown)}")
    both = sorted(set(measured) & set(typical))
    if both:
        raise ModelError(f"{', '.join(both)} both measured and exempted")
    values = {}
    for name in names:
        if name in measured:
            values[name] = measured[name]
        elif name in SETTINGS or name in typical:
            if name not in nominal:
                raise ModelError(f"{NOMINAL.name} holds no {name}")
            values[name] = nominal[name]
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"not measured at this corner: {', '.join(missing)}")
    return values


class Model:
    """The model compiled in a run folder, with the corner's parameters."""

    def __init__(self, folder, measured, typical=()):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = assemble(measured, typical, read_params(NOMINAL), model_parameters())
        self.measured = dict(measured)
        self.typical = set(typical)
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
        lines = ["# model parameters of this run"]
        for key, value in values.items():
            if key in changes:
                source = "set by the run"
            elif key in self.measured:
                source = "measured"
            elif key in self.typical:
                source = "typical, exempted"
            else:
                source = "solver setting"
            lines.append(f"{key:22s} {value:<12.6g}  # {source}")
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, offset_mv=0.0, tone_mv=0.0, tone_hz=0.0, search=0, settle=200, clocks=2000, extra=(),
            seed=SEED, **changes):
        """Bits (+1, -1) at the falling edges, and (done_ns, code) when searching."""
        params = self.write(name, **changes)
        bits_path = self.folder / f"{name}.bits"
        bits_path.unlink(missing_ok=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["vvp", "-n", str(self.binary), f"+parameters={params}", f"+seed={seed}",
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


def characterised(groups, typical=()):
    """The model compiled in the run folder, with the named groups measured at
    this corner and the exempted parameters at their typical values."""
    costs = {}
    measured = characterise.characterise(groups, folder(), costs)
    for name, value in measured.items():
        print(f"* {name} {value:.6g}")
    for name in typical:
        print(f"* {name} typical, exempted")
    shares = ", ".join(f"{group} {seconds:.1f}" for group, seconds in costs.items())
    print(f"* characterisation took {sum(costs.values()):.1f} CPU-s ({shares})", flush=True)
    return Model(folder() / "model", measured, typical)
