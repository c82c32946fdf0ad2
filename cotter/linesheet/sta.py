"""OpenSTA on the routed line: its netlist, the flow's SDC and SPEF, and the Liberty of one corner.

The run reports the path from a rising and from a falling input port to the output port, and each
stage output net's capacitance. Select ports are held at the levels given, by case analysis. Times are in ns and capacitances in pF (set_cmd_units).
"""

import dataclasses
import re
import subprocess
from pathlib import Path

from cotter.char.errors import CharError

LIMIT_SECONDS = 600
EDGES = {"rise": "^", "fall": "v"}
# a row of a path report: numbers (cap, slew, delay, time), the edge, the pin and its cell
ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+)+)([\^v])\s+(\S+)(?:\s+\((\S+)\))?\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
NET_CAP = re.compile(r"^\s*(Pin|Wire|Total) capacitance:\s*(\S+)\s*$")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers")


@dataclasses.dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    time: float
    slew: float


@dataclasses.dataclass(frozen=True)
class TimingPath:
    edge: str
    points: tuple
    arrival: float

    def at(self, pin, where):
        found = [point for point in self.points if point.pin == pin]
        if len(found) != 1:
            raise CharError(f"{where}: the {self.edge} path passes {pin} {len(found)} times, once expected")
        return found[0]


def script(netlist, module, sdc, spef, libraries, nets, port_in, port_out, held=()):
    lines = ["set_cmd_units -time ns -capacitance pF"]
    lines += [f"read_liberty {{{library}}}" for library in libraries]
    lines += [f"read_verilog {{{netlist}}}", f"link_design {module}", f"read_sdc {{{sdc}}}", f"read_spef {{{spef}}}"]
    lines += [f"set_case_analysis {level} [get_ports {port}]" for port, level in held]
    lines.append("report_parasitic_annotation")
    for edge in EDGES:
        lines.append(f"puts \"== path {edge}\"")
        lines.append(f"report_checks -{edge}_from [get_ports {port_in}] -to [get_ports {port_out}] -path_delay max "
                     "-format full -fields {slew cap input_pins} -digits 4")
    for net in nets:
        lines += [f"puts \"== net {net}\"", f"report_net -digits 6 {{{net}}}"]
    lines.append("puts \"== end\"")
    return "\n".join(lines) + "\n"


def run(folder, netlist, module, sdc, spef, libraries, nets, port_in="A", port_out="X", held=()):
    """Runs OpenSTA in folder and gives its printout; a missing input or any error fails. held lists
    (port, level) pairs."""
    for what, path in [("netlist", netlist), ("SDC", sdc), ("SPEF", spef)] + [("Liberty", path) for path in libraries]:
        if not Path(path).is_file():
            raise CharError(f"STA: {what} {path} not found")
    netlist, sdc, spef = (Path(path).resolve() for path in (netlist, sdc, spef))
    libraries = [Path(path).resolve() for path in libraries]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sta.tcl").write_text(script(netlist, module, sdc, spef, libraries, nets, port_in, port_out, held))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "sta.tcl"], cwd=folder, capture_output=True,
                              text=True, timeout=LIMIT_SECONDS)
    except FileNotFoundError:
        raise CharError("STA: sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharError(f"STA: ran past {LIMIT_SECONDS} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "sta.log").write_text(log)
    failed = re.search(r"(?m)^(Error|\[ERROR).*$", log)
    if done.returncode or failed:
        reason = failed[0].strip() if failed else f"exit status {done.returncode}"
        raise CharError(f"STA failed ({reason}), see {folder / 'sta.log'}")
    return log


def sections(log, where):
    """{title: text} of the sections that the script's puts lines start; the last must be "end"."""
    parts = re.split(r"(?m)^== (.+)$", log)
    found = {}
    for title, text in zip(parts[1::2], parts[2::2]):
        found[title.strip()] = text
    if "end" not in found:
        raise CharError(f"{where}: the STA printout stops before its end")
    return found


def read_path(text, edge, port_in, port_out, where):
    """The path of one report: every pin with its edge, arrival and slew, and the data arrival time."""
    if "No paths found" in text or "Startpoint:" not in text:
        raise CharError(f"{where}: STA reports no {edge} path from {port_in} to {port_out}")
    points, arrival = [], None
    for line in text.split("data required time")[0].splitlines():
        row = ROW.match(line)
        if row:
            numbers = [float(word) for word in row[1].split()]
            if len(numbers) < 3:
                raise CharError(f"{where}: cannot read the path row {line.strip()!r}")
            points.append(Point(row[3], "rise" if row[2] == "^" else "fall", numbers[-1], numbers[-3]))
            continue
        found = ARRIVAL.match(line)
        if found:
            arrival = float(found[1])
    if arrival is None or not points:
        raise CharError(f"{where}: the {edge} path report has no data arrival time")
    pins = [point.pin for point in points]
    if pins[0] != port_in or pins[-1] != port_out or points[0].edge != edge:
        raise CharError(f"{where}: the {edge} path runs from {pins[0]} ({points[0].edge}) to {pins[-1]}, "
                        f"not from {port_in} ({edge}) to {port_out}")
    return TimingPath(edge, tuple(points), arrival)


def read_net(text, net, where):
    """{"pin": pF, "wire": pF, "total": pF} of a net, the larger end of each range."""
    found = {}
    for line in text.splitlines():
        match = NET_CAP.match(line)
        if match:
            try:
                found[match[1].lower()] = max(float(value) for value in match[2].split("-") if value)
            except ValueError:
                raise CharError(f"{where}: cannot read {line.strip()!r} of net {net}") from None
    if set(found) != {"pin", "wire", "total"}:
        raise CharError(f"{where}: STA gives net {net} no pin, wire and total capacitance")
    return found


def read(log, nets, port_in, port_out, where):
    """{"paths": {edge: TimingPath}, "nets": {net: capacitances}} from the printout of run()."""
    parts = sections(log, where)
    unannotated = UNANNOTATED.findall(log)
    if not unannotated:
        raise CharError(f"{where}: STA printed no parasitic annotation count")
    if any(int(count) for count in unannotated):
        raise CharError(f"{where}: the SPEF leaves {max(map(int, unannotated))} drivers unannotated")
    paths = {}
    for edge in EDGES:
        if f"path {edge}" not in parts:
            raise CharError(f"{where}: the STA printout has no {edge} path section")
        paths[edge] = read_path(parts[f"path {edge}"], edge, port_in, port_out, where)
    capacitances = {}
    for net in nets:
        if f"net {net}" not in parts:
            raise CharError(f"{where}: the STA printout has no section for net {net}")
        capacitances[net] = read_net(parts[f"net {net}"], net, where)
    return {"paths": paths, "nets": capacitances}


def stage_figures(found, stages, outputs, inputs, where):
    """Delays of the line on each input edge: port to port, and from the first stage's input pin to the last
    stage's output pin, with each stage's output arrival. The line must not invert."""
    figures = {}
    for edge, path in found["paths"].items():
        first, last = stages[0], stages[-1]
        pins = {f"{first.instance}/{pin}" for pin in inputs[first.cell]}
        into = [point for point in path.points if point.pin in pins]
        if len(into) != 1:
            raise CharError(f"{where}: the {edge} path enters {first.instance} on {len(into)} pins, one expected")
        out = path.at(f"{last.instance}/{outputs[last.cell]}", where)
        if path.points[-1].edge != edge or out.edge != edge:
            raise CharError(f"{where}: a {edge} input comes out {path.points[-1].edge}; the line inverts")
        arrivals = [path.at(f"{stage.instance}/{outputs[stage.cell]}", where).time for stage in stages]
        figures[edge] = {"port_to_port": path.arrival, "line": out.time - into[0].time,
                         "stage_arrivals": arrivals, "input_slew": into[0].slew}
    return figures
