"""Transistor strips drawn by the kit's Magic device generators.

A strip is a row of transistors that share diffusion, drawn by Magic as one
sg13_lv_nmos or sg13_lv_pmos with nf fingers and separate gates.  Widths and
lengths come from the cell's CDL, so the schematic stays the only source of
device sizes.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"

SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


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
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            raise ValueError(f"{path}: {words[0]} has m or ng other than 1")
        devices[words[0]] = Device(words[0], *words[1:5], words[5],
                                   round(_metres(params["w"]) * 1e6, 4), round(_metres(params["l"]) * 1e6, 4))
    return ports, devices


@dataclass(frozen=True)
class Strip:
    """Devices in the order their gates lie from left to right."""
    name: str
    devices: tuple

    def model(self):
        models = {device.model for device in self.devices}
        if len(models) != 1:
            raise ValueError(f"strip {self.name} mixes {sorted(models)}")
        return models.pop()

    def size(self):
        sizes = {(device.w_um, device.l_um) for device in self.devices}
        if len(sizes) != 1:
            raise ValueError(f"strip {self.name} has unequal devices {sorted(sizes)}")
        return sizes.pop()


def magic_script(strips):
    lines = ["drc off"]
    for strip in strips:
        w, l = strip.size()
        params = (f"w {w} l {l} nf {len(strip.devices)} viasrc 0 viadrn 0 viagate 0 "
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


def draw_strips(strips, folder):
    """Run Magic in batch in folder; returns {strip name: GDS path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    script = folder / "strips.tcl"
    script.write_text(magic_script(strips))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "magic.out").write_text(run.stdout + run.stderr)
    written = {strip.name: folder / f"{strip.name}.gds" for strip in strips}
    missing = [name for name, path in written.items() if not path.exists()]
    if run.returncode or missing:
        raise RuntimeError(f"Magic failed in {folder} (exit {run.returncode}, missing {missing}); see magic.out")
    return written
