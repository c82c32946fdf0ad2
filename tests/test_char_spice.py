"""cotter/char's measurements on ngspice runs of ideal elements, against hand calculations.

The runs use the product's time step and simulator options from rules/char.toml."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cotter.char import measure, runs, setup, spice  # noqa: E402
from cotter.char.errors import CharError  # noqa: E402
from cotter.char.logic import Function  # noqa: E402

VOLTS = 1.2
PS = 1e-12
# error budget of the product's time step on a delay or slew
STEP_ERROR = 1.3 * PS
RULES = setup.read_setup(ROOT / "rules" / "char.toml")


def run_ideal(folder, lines, probes, stop):
    step = RULES.time_step_ps * PS
    deck = ["* ideal elements", spice.options(RULES), *lines, *spice.transient(step, stop, probes)]
    spice.run(folder, "\n".join(deck), kit=False, stale=["wave.txt"])
    return measure.read_wrdata(folder / "wave.txt", probes, stop)


def ramp_response(seconds, tau, ramp):
    """Output of an RC low-pass (time constant tau) to a 0 to VOLTS ramp of length ramp, starting at 0."""
    if seconds <= ramp:
        return VOLTS / ramp * (seconds - tau * (1 - math.exp(-seconds / tau)))
    at_end = ramp_response(ramp, tau, ramp)
    return VOLTS + (at_end - VOLTS) * math.exp(-(seconds - ramp) / tau)


def crossing_by_hand(level, tau, ramp):
    low, high = 0.0, ramp + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, tau, ramp) < level else (low, middle)
    return low


@pytest.mark.parametrize("rising", [True, False])
def test_rc_ramp_delay_against_the_analytic_response(tmp_path, rising):
    tau, ramp, start = 100 * PS, 200 * PS, 50 * PS
    low, high = (0, VOLTS) if rising else (VOLTS, 0)
    lines = [f"VIN in 0 PWL(0 {low} {start:g} {low} {start + ramp:g} {high})", "R1 in out 10k", "C1 out 0 10f"]
    wave = run_ideal(tmp_path, lines, ["v(in)", "v(out)"], 2e-9)
    found = measure.edge(wave, "v(in)", "v(out)", 0, 2e-9, VOLTS, rising, rising, (20, 50, 80), "rc")
    by_hand = crossing_by_hand(VOLTS / 2, tau, ramp) - ramp / 2
    assert found.delay == pytest.approx(by_hand, abs=STEP_ERROR)
    slew = crossing_by_hand(0.8 * VOLTS, tau, ramp) - crossing_by_hand(0.2 * VOLTS, tau, ramp)
    assert found.slew == pytest.approx(slew, abs=STEP_ERROR)


@pytest.mark.xfail(strict=True, reason="miss:char:energy_time_step, under gear with the 20 ps step the supply charge of a "
                   "10 ps RC reads 2.5 % low")
def test_energy_to_charge_a_capacitor_through_a_switch(tmp_path):
    farads = 10e-15
    lines = ["VVDD vdd 0 1.2", "VCTL ctl 0 PWL(0 0 1n 0 1.01n 1)", "S1 vdd out ctl 0 switch", ".model switch sw(vt=0.5 ron=1k roff=1e12)",
             f"C1 out 0 {farads:g}", ".ic v(out)=0"]
    wave = run_ideal(tmp_path, lines, ["v(out)", "i(VVDD)"], 3e-9)
    energy = VOLTS * measure.delivered(wave, "i(VVDD)", 0, 3e-9, 0.0, RULES.standing_pct / 100, farads * VOLTS, "switch")
    assert energy == pytest.approx(farads * VOLTS ** 2, rel=0.02, abs=0)
    assert measure.value_at(wave.time, wave["v(out)"], 3e-9) == pytest.approx(VOLTS, abs=1e-3)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice failed"):
        spice.run(tmp_path, "* broken\nR1 in out 10k\nX1 in out nosuchcell\n.tran 1p 1n\n.end\n", kit=False)


def test_ngspice_missing_include_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice failed"):
        spice.run(tmp_path, f"* broken\n.include {tmp_path / 'none.spice'}\nR1 in 0 1k\n.op\n.end\n", kit=False)


def test_ngspice_version():
    assert spice.version().startswith("ngspice-")


def test_failed_operating_point_names_cell_corner_and_folder(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt broken Y A VDD VSS\nX1 Y A VDD VSS nosuchcell\n.ends\n")
    cell = setup.Cell("broken", "Y", ("A",), Function("!A", ["A"]), None, None, ("Y", "A", "VDD", "VSS"), netlist, 1.0)
    corner = setup.Corner("ss", "ss", 1.08, 125.0)
    folder = tmp_path / "run"
    point = runs.OperatingPoint(cell, corner, RULES, (("A", 1),), folder)
    with pytest.raises(CharError) as caught:
        point.run()
    message = str(caught.value)
    assert message.startswith(f"broken at ss, operating point A=1, run folder {folder}: ngspice failed"), message
