"""Building and running the sequencer's logic simulations, and reading their figures."""
import re
import subprocess

from morkey.spice import ROOT

SEQUENCER = ROOT / "rtl/morkey_seq.sv"
CELL_PACKAGE = ROOT / "model/morkey_cell_pkg.sv"
MACRO_MODEL = ROOT / "model/morkey_macro_model.sv"


class LogicError(RuntimeError):
    """A logic simulation did not build, did not run, or printed no usable result."""


def run(command, folder, timeout, what):
    """Runs one tool in folder; returns its standard output, or raises LogicError."""
    try:
        done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise LogicError(f"{what}: {error.filename} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{what} ran past {timeout} s") from error
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-20:])
        raise LogicError(f"{what} exited with {done.returncode}\n{tail}")
    return done.stdout


def count(text, name):
    """The one integer that text prints as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise LogicError(f"the simulation printed {name} {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"{name} is not a count: {values[0]}")
    return int(values[0])


def checks_made(text):
    """The number of checks that a bench says it made, which must be more than none."""
    values = re.findall(r"^checks (\d+)\s*$", text, re.M)
    if len(values) != 1 or int(values[0]) == 0:
        raise LogicError("the simulation did not report the checks it made")
    return int(values[0])
