# ----------------------------------------------------------------------------
# logic.py   controller bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Runs benches/logic_bench.sv (mode bench) or benches/logic_reset.sv (mode
reset) in $SIGNOFF_DIR, or in the folder given after the mode when that is
unset, and prints the failures and the figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl/controller.sv"
MODEL_FILES = ROOT / "model/files.f"
MODEL_PARAMETERS = ROOT / "model/nominal.params"
MODEL_SEED = 1

# vvp prints these for $fatal, $error and its own run-time errors
TROUBLE = re.compile(r"(?m)^.*\b(FATAL|ERROR)\b.*$")
FIGURE_LINE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


class LogicError(Exception):
    """The simulation gives no figure."""


def figure(text, name):
    """The count printed once as 'name = N'."""
    found = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(found) != 1:
        raise LogicError(f"the simulation printed {len(found)} lines of {name}")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def simulate(folder, top, sources, file_lists=(), plusargs=()):
    """Compile and run one bench in folder, and return what it printed."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    program.unlink(missing_ok=True)

    # File lists name their files from the project's root.
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program)]
    for file_list in file_lists:
        command += ["-c", str(file_list)]
    command += [str(source) for source in sources]
    built = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(built.stdout + built.stderr)
    if built.returncode or not program.is_file():
        raise LogicError(f"iverilog failed on {top}:\n{built.stdout}{built.stderr}")

    ran = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(text)
    trouble = TROUBLE.search(text)
    if ran.returncode or trouble:
        raise LogicError(f"vvp failed on {top} (exit {ran.returncode}): {trouble[0] if trouble else text[-2000:]}")
    return text


def reset_test(folder, controller=None):
    sources = [ROOT / "benches/logic_reset.sv", controller or CONTROLLER]
    text = simulate(folder, "logic_reset", sources)
    return text, "unknown_outputs", figure(text, "unknown_outputs")


def bench(folder, controller=None, file_list=None, parameters=None):
    file_list = file_list or MODEL_FILES
    parameters = parameters or MODEL_PARAMETERS
    for path in (file_list, parameters):
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing")
    sources = [ROOT / "benches/logic_bench.sv", controller or CONTROLLER]
    text = simulate(folder, "logic_bench", sources, [file_list], [f"+parameters={parameters}", f"+seed={MODEL_SEED}"])
    return text, "failures", figure(text, "failures")


MODES = {"bench": bench, "reset": reset_test}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in MODES:
        print(f"usage: python3 -m benches.logic {{{'|'.join(MODES)}}} [folder]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or (argv[2] if len(argv) == 3 else None)
    if not folder:
        print("SIGNOFF_DIR is unset and no folder was given", file=sys.stderr)
        return 2

    try:
        text, name, value = MODES[argv[1]](Path(folder))
    except LogicError as error:
        print(error, file=sys.stderr)
        return 1

    # Only the figure may read as 'name = value' to signoff.
    for line in text.splitlines():
        if not FIGURE_LINE.match(line):
            print(line)
    print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
