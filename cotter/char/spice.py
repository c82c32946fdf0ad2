"""ngspice decks and runs, one folder and one thread each."""

import os
import re
import subprocess
from pathlib import Path

from .errors import CharError

MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi"
SECTIONS = {"tt": "mos_tt", "ss": "mos_ss"}
FAILED = re.compile(r"(?im)^.*\b(error|aborted|timestep too small|singular matrix|cannot|could not)\b.*$")
LIMIT_SECONDS = 1800


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.exists():
        raise CharError(f"{path}: not found in the kit")
    return path


def kit_lines(corner):
    """Model and temperature lines of a corner."""
    if corner.process not in SECTIONS:
        raise CharError(f"corner {corner.name}: no model section for process {corner.process!r}")
    return [f".lib {kit_file(MODELS)} {SECTIONS[corner.process]}", f".temp {corner.temp:g}"]


def options(setup):
    return f".option {setup.options}"


def run(folder, deck, kit=True, stale=()):
    """Runs deck.sp in folder and gives ngspice's log; any sign of failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1"] + ([f"osdi '{kit_file(OSDI)}'"] if kit else [])
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "deck.sp").write_text(deck)
    for name in stale:
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=LIMIT_SECONDS)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice ran past {LIMIT_SECONDS} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = FAILED.search(log)
    if done.returncode or failed:
        reason = failed[0].strip() if failed else f"exit status {done.returncode}"
        raise CharError(f"ngspice failed ({reason}), see {folder / 'run.log'}")
    return log


def transient(step, end, probes):
    """Deck lines that run a transient to end with step as its largest time step (both in s), write
    probes to wave.txt and end the deck."""
    return [f".tran {step:.6g} {end:.12g} 0 {step:.6g}", ".control", "set wr_singlescale", "set wr_vecnames",
            "run", f"wrdata wave.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]


def version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise CharError("ngspice is not on PATH") from None
    found = re.search(r"\bngspice-(\S+)", done.stdout)
    if done.returncode or not found:
        raise CharError(f"cannot read the ngspice version from {done.stdout.strip()[:200]!r}")
    return f"ngspice-{found[1]}"


def pwl(points):
    """A PWL source's argument from (seconds, volts) points."""
    return "PWL(" + " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points) + ")"


def operating_point(lines, sources):
    """Deck lines that print each source's current at the DC operating point."""
    probes = " ".join(f"i(V{name})" for name in sources)
    return [*lines, ".control", "op", f"print {probes}", "quit", ".endc", ".end", ""]


def read_currents(log, sources, where):
    found = {}
    for name, value in re.findall(r"(?im)^\s*i\(v(\S+?)\)\s*=\s*(\S+)\s*$", log):
        try:
            found.setdefault(name.lower(), []).append(float(value))
        except ValueError:
            raise CharError(f"{where}: cannot read the current {value!r} of V{name}") from None
    currents = {}
    for name in sources:
        values = found.get(name.lower(), [])
        if len(values) != 1:
            raise CharError(f"{where}: ngspice printed the current of V{name} {len(values)} times, not once")
        currents[name] = values[0]
    return currents
