"""Running ngspice decks and reading what they print."""
import os
import pathlib
import re
import subprocess
import time

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
ROOT = pathlib.Path(__file__).resolve().parent.parent
SECTIONS = ("tt", "ss", "ff", "sf", "fs")

# The kit's own start-up settings: HSPICE compatibility for its models, which also cuts the
# subcircuit expansion of a 256-cell array from about 50 s to 4 s. ngspice drops trtol from 7
# to 1 in any deck with XSPICE devices; xtrtol keeps the accuracy of the decks without them.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset xtrtol=7\n"

_ASSIGNMENT = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@()]*)\s*=\s*([-+0-9.eE]+)\s*$")
_FATAL = re.compile(r"(^|\s)(error|fatal)\b|simulation interrupted|timestep too small|doAnalyses", re.I)


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def run(deck, folder, name, timeout=3600, progress=None):
    """Writes and runs one deck in batch mode; returns its log text.

    progress, if given, is called with each new line of progress.txt, which the sequencer's
    d_cosim wrapper writes in the run folder at every phase change.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    progress_path = folder / "progress.txt"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    progress_path.unlink(missing_ok=True)
    with open(folder / f"{name}.stderr", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "-o", str(log_path), str(deck_path)], cwd=folder,
                                   stdout=subprocess.DEVNULL, stderr=errors)
    started = time.monotonic()
    shown = 0
    while process.poll() is None:
        if time.monotonic() - started > timeout:
            process.kill()
            process.wait()
            raise SimulationError(f"{deck_path}: no answer within {timeout} s")
        if progress and progress_path.is_file():
            text = progress_path.read_text()
            complete = text.splitlines() if text.endswith("\n") else text.splitlines()[:-1]
            for line in complete[shown:]:
                progress(line)
            shown = max(shown, len(complete))
        time.sleep(0.5 if progress else 0.1)
    log = log_path.read_text() if log_path.exists() else ""
    if process.returncode != 0:
        raise SimulationError(f"{deck_path}: ngspice exit {process.returncode}\n{tail(log)}")
    for line in log.splitlines():
        if _FATAL.search(line) and "warning" not in line.lower():
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return log


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def values(log):
    """The 'name = number' lines of a log, by lower-case name; the last one wins."""
    found = {}
    for line in log.splitlines():
        match = _ASSIGNMENT.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def require(found, *names):
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]
