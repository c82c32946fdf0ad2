"""Transistor strips drawn by the kit's Magic device generators.

A strip is a row of transistors that share diffusion, drawn by Magic as one
sg13_lv_nmos or sg13_lv_pmos with nf fingers and separate gates.  Widths and
lengths come from the cell's CDL, so the schematic stays the only source of
device sizes.  As in the kit's CDL, w is a device's whole width and ng its
count of fingers, so a device with ng=2 takes two fingers of w/2.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MAGIC_SECONDS = 300

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# Magic lines that a good run prints today
HARMLESS = (
    # `load` of a strip that has no .mag yet, which Magic then starts empty
    r"Cell (?P<strip>\S+) couldn't be read\nNo such file or directory",
    # first box command of a generator when Magic runs without a display; the strips are drawn all the same
    r"Box tool must be present",
    # start-up note of Tcl 8 builds when the open-file limit is above 1024, whose value varies by machine
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues \[rlim_cur=\d+\]",
)
# Magic writes its errors to stderr, so every stderr line left over counts as one. On stdout
# only lines with these words do.
TROUBLE = re.compile(r"(?i)\b(error|warning|fail\w*|invalid|unknown|can't|cannot|couldn't|could not|isn't|not found|abort\w*)\b")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    fingers: int = 1


def _metres(text):
    match = re.fullmatch(r"([0-9.eE+-]+?)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"unreadable size {text!r}")
    return float(match[1]) * SCALE[match[2]]


def read_cdl(path, cell):
    """Devices of one .SUBCKT, by instance name."""
    text = Path(path).read_text()
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*") and not line.startswith("*."):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].upper() == ".ENDS":
            break
        if inside and not line.startswith("*"):
            lines.append(line)
    if ports is None:
        raise ValueError(f"{path}: no .SUBCKT {cell}")

    devices = {}
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "M" or len(words) < 6:
            raise ValueError(f"{path}: unexpected line in {cell}: {line}")
        params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if params.get("m", "1") != "1":
            raise ValueError(f"{path}: {words[0]} has m other than 1")
        fingers = params.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise ValueError(f"{path}: {words[0]} has ng={fingers}, not a whole count of fingers")
        devices[words[0]] = Device(words[0], *words[1:5], words[5],
                                   round(_metres(params["w"]) * 1e6, 4), round(_metres(params["l"]) * 1e6, 4),
                                   int(fingers))
    return ports, devices


@dataclass(frozen=True)
class Strip:
    """Devices in the order their gates lie from left to right; a device of n fingers takes n gates in a row."""
    name: str
    devices: tuple

    def gates(self):
        """The gate net of each finger, from left to right."""
        return [device.gate for device in self.devices for _ in range(device.fingers)]

    def require_gates(self, nets):
        """Stops unless the fingers' gates are nets (space separated), from left to right."""
        if self.gates() != nets.split():
            raise ValueError(f"strip {self.name}: gates {self.gates()} differ from {nets.split()}")

    def model(self):
        models = {device.model for device in self.devices}
        if len(models) != 1:
            raise ValueError(f"strip {self.name} mixes {sorted(models)}")
        return models.pop()

    def size(self):
        """(finger width, length) in um, which every finger of the strip shares."""
        sizes = {(round(device.w_um / device.fingers, 4), device.l_um) for device in self.devices}
        if len(sizes) != 1:
            raise ValueError(f"strip {self.name} has unequal fingers {sorted(sizes)}")
        return sizes.pop()


def magic_script(strips):
    lines = ["drc off"]
    for strip in strips:
        w, l = strip.size()
        params = (f"w {w} l {l} nf {len(strip.gates())} viasrc 0 viadrn 0 viagate 0 "
                  "topc 0 botc 0 guard 0 conn_gates 0")
        lines += [
            f"load {strip.name} -quiet",
            f"set params [dict merge [sg13g2::{strip.model()}_defaults] {{{params}}}]",
            f"sg13g2::{strip.model()}_draw $params",
            f"save {strip.name}",
            f"gds write {strip.name}.gds",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so Magic cannot find the kit's ihp-sg13g2.magicrc")
    path = Path(root) / MAGICRC
    if not path.is_file():
        raise RuntimeError(f"{path} not found, check PDK_ROOT")
    return path


def magic_faults(stdout, stderr, strips):
    """Lines of Magic's output that show a fault, once the harmless ones are taken out."""
    names = {strip.name for strip in strips}

    def known(match):
        strip = match.groupdict().get("strip")
        return "" if strip is None or strip in names else match[0]

    for pattern in HARMLESS:
        stdout = re.sub(f"(?m)^{pattern}$", known, stdout)
        stderr = re.sub(f"(?m)^{pattern}$", known, stderr)
    faults = [line.strip() for line in stderr.splitlines() if line.strip()]
    return faults + [line.strip() for line in stdout.splitlines() if TROUBLE.search(line)]


def draw_strips(strips, folder):
    """Run Magic in batch in folder; returns {strip name: GDS path}."""
    rcfile = magicrc()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # a .mag left from an earlier run would be loaded and drawn over
    for old in (*folder.glob("*.gds"), *folder.glob("*.mag")):
        old.unlink()

    script = folder / "strips.tcl"
    script.write_text(magic_script(strips))

    # A Tcl error stops the script before its quit, and Magic then waits for commands on stdin,
    # so it is given none.
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                             cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=MAGIC_SECONDS)
    except FileNotFoundError:
        raise RuntimeError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"Magic ran past {MAGIC_SECONDS} s in {folder}") from None
    (folder / "magic.out").write_text(run.stdout + run.stderr)

    written = {strip.name: folder / f"{strip.name}.gds" for strip in strips}
    missing = [name for name, path in written.items() if not path.exists()]
    faults = magic_faults(run.stdout, run.stderr, strips)
    if run.returncode or missing or faults:
        shown = "".join(f"\n  {line}" for line in faults[:10])
        raise RuntimeError(f"Magic failed in {folder} (exit {run.returncode}, missing {missing}), "
                           f"see magic.out{shown}")
    return written
