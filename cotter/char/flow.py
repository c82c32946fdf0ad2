"""Runs the tables, max_capacitance search, pin capacitances and leakage of a set of cells."""

import dataclasses

from . import measure
from .errors import CharError
from .logic import when
from .runs import OperatingPoint, Toggle, half_window, mode_state, point_folder, power, run_all, state_key, state_label, toggle_folder
from .setup import floor_load

EDGES = ("rise", "fall")


@dataclasses.dataclass(frozen=True)
class Index:
    slews: tuple
    loads: tuple
    max_capacitance: float


@dataclasses.dataclass
class Result:
    """One cell at one corner. tables[arc][edge][kind] is a list of rows (slew) of columns (load). An arc is
    named by its related pin, or by arc_name() where it holds for one state of the cell's when pins only;
    conditions gives (related pin, that state) of each such arc."""

    tables: dict
    senses: dict
    capacitance: dict
    leakage: dict
    conditions: dict = dataclasses.field(default_factory=dict)

    def arc(self, name):
        """(related pin, state of the when pins or None) of an arc."""
        return self.conditions.get(name, (name, None))


def arc_name(related, state):
    return f"{related} when {when(state)}"


def arc_states(cell, related):
    """[(state of the when pins or None, side state labels)] of the arcs from related: one arc for each state of
    the cell's when pins, in binary order with the first pin most significant, or one arc over every side state."""
    sides = cell.function.side_states(related)
    if not sides:
        return []
    if not cell.when:
        return [(None, [state_label(state) for state, _ in sides])]
    arcs = []
    for state in cell.function.states(list(cell.when)):
        labels = [state_label(side) for side, _ in sides if all(side[pin] == level for pin, level in state.items())]
        if not labels:
            raise CharError(f"{cell.name}: no side state of {related} to {cell.output} holds {when(state)}")
        arcs.append((state, labels))
    return arcs


# max_capacitance

def bisect_load(low, high, limit, steps):
    """Yields loads to try and is sent the slowest transition at each; returns the last load found at or under limit."""
    at_low, at_high = yield (low, high)
    if not at_low <= limit < at_high:
        raise CharError(f"the slowest transition is {at_low:.6g} ns at {low:g} pF and {at_high:.6g} ns at {high:g} pF, "
                        f"so it does not reach {limit:g} ns inside that bracket")
    for _ in range(steps):
        middle = (low + high) / 2
        (found,) = yield (middle,)
        if found <= limit:
            low = middle
        else:
            high = middle
    return low


def drive(search, evaluate):
    """Runs a bisect_load search with evaluate(load) giving the transition."""
    try:
        loads = next(search)
        while True:
            loads = search.send([evaluate(load) for load in loads])
    except StopIteration as stop:
        return stop.value


def held_levels(cell, state):
    return tuple(state.items()) + tuple(cell.static_levels().items())


def settled_currents(toggle, points):
    """The DC currents at the end of each half of toggle, from points {state key: currents}."""
    found = []
    for levels in toggle.end_levels():
        key = state_key(levels)
        if key not in points:
            raise CharError(f"{toggle.describe()}: no DC operating point for {dict(key)}")
        found.append(points[key])
    return tuple(found)


def arc_toggles(cell, corner, setup, slews, loads, reference, work, kind, points=None, where=None):
    """{(related, side state, slew at, load at): Toggle} for every arc and every side state that sensitises it,
    or only for the side states that where(state) accepts. With points, each toggle also measures energy and charge."""
    toggles = {}
    for related in cell.inputs:
        for state, _ in cell.function.side_states(related):
            if where is not None and not where(state):
                continue
            held = held_levels(cell, state)
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    folder = toggle_folder(work, cell, corner, kind, related, held, slew, load)
                    half = half_window(setup, slew, load, reference)
                    toggle = Toggle(cell, corner, setup, related, 0, held, slew, load, half, folder)
                    if points is not None:
                        toggle = dataclasses.replace(toggle, settled=settled_currents(toggle, points))
                    toggles[related, state_label(state), row, column] = toggle
    return toggles


def slowest_transition(halves):
    """The largest output slew over the halves that switch the output."""
    slews = [half.slew for half in halves if half.output_rising is not None]
    if not slews:
        raise CharError("no run switched the output")
    return max(slews)


def search_states(cell):
    """Which side states the max_capacitance search runs: all of them, or for a cell with when pins only those
    with every when pin high. The arcs of such a cell share one output stage, and the others are run at the load
    found."""
    if not cell.when:
        return None
    return lambda state: all(state.get(pin) == 1 for pin in cell.when)


def search_max_capacitance(cells, corner, setup, reference, work, workers):
    """{cell: max_capacitance (pF)} at corner, with the largest slew of the index, all cells searched in step.
    A cell with when pins is searched in one when state, then every side state runs at the load found. Where one
    goes past max_transition there, the search starts again below that load over every side state."""
    slew = max(setup.slews)
    for cell in cells:
        if not any(cell.function.side_states(pin) for pin in cell.inputs):
            raise CharError(f"{cell.name}: no input has an arc, so max_capacitance cannot be searched")
    # each cell's phase: (bisect_load search, side states it runs) or ("check", load)
    phases = {cell: (bisect_load(reference, setup.search_ceiling, setup.max_transition, setup.search_steps), search_states(cell))
              for cell in cells}
    asked = {cell: next(search) for cell, (search, _) in phases.items()}
    found = {}
    while asked:
        toggles = {}
        for cell, loads in asked.items():
            where = None if phases[cell][0] == "check" else phases[cell][1]
            toggles |= {(cell.name, load, key): toggle for load in loads
                        for key, toggle in arc_toggles(cell, corner, setup, [slew], [load], reference, work, "search",
                                                       where=where).items()}
        runs = {}
        for (name, load, _), halves in zip(toggles, run_all(list(toggles.values()), workers)):
            runs.setdefault((name, load), []).extend(halves)
        for cell in list(asked):
            where = f"{cell.name} at {corner.name}, max_capacitance search at slew {slew:g} ns"
            try:
                transitions = [slowest_transition(runs[cell.name, load]) for load in asked[cell]]
            except CharError as error:
                raise CharError(f"{where}: {error}") from None
            if phases[cell][0] == "check":
                load = phases[cell][1]
                if transitions[0] <= setup.max_transition:
                    found[cell.name] = floor_load(load)
                    del asked[cell]
                    continue
                # another when state binds: search again below the load over every side state
                phases[cell] = (bisect_load(reference, load, setup.max_transition, setup.search_steps), None)
                asked[cell] = next(phases[cell][0])
                continue
            search, states = phases[cell]
            try:
                asked[cell] = search.send(transitions)
            except StopIteration as stop:
                if states is None:
                    found[cell.name] = floor_load(stop.value)
                    del asked[cell]
                else:
                    phases[cell] = ("check", stop.value)
                    asked[cell] = (stop.value,)
            except CharError as error:
                raise CharError(f"{where}: {error}") from None
    return found


# Tables, capacitance and leakage

def operating_states(cell):
    """Every state a run of the cell ends in: each input state with the mode pin static, and the
    mode pin's own toggle with the pin away from its static level."""
    states = [state | cell.static_levels() for state in cell.function.states()]
    if cell.mode_pin:
        states.append(mode_state(cell) | {cell.mode_pin: 1 - cell.level})
    return states


def characterise(cells, corners, setup, indices, reference, work, workers):
    """{cell: {corner: Result}}: the DC operating points first, then one pool over every toggle run."""
    points = {}
    for cell in cells:
        for corner in corners:
            for levels in operating_states(cell):
                points[cell.name, corner.name, state_key(levels)] = OperatingPoint(
                    cell, corner, setup, state_key(levels), point_folder(work, cell, corner, levels))
    currents = dict(zip(points, run_all(list(points.values()), workers)))

    jobs, keys, results = [], [], {}
    for cell in cells:
        index = indices[cell.name]
        for corner in corners:
            mine = {key[2]: value for key, value in currents.items() if key[:2] == (cell.name, corner.name)}
            toggles = arc_toggles(cell, corner, setup, index.slews, index.loads, reference, work, "table", mine)
            keys += [(cell.name, corner.name, "table", key) for key in toggles]
            jobs += toggles.values()
            for pin, toggle in pin_toggles(cell, corner, setup, index, reference, work, mine).items():
                keys.append((cell.name, corner.name, "pin", pin))
                jobs.append(toggle)
            for state in cell.function.states():
                key = cell.name, corner.name, state_key(state | cell.static_levels())
                results[cell.name, corner.name, "leakage", state_label(state)] = power(points[key], currents[key])
    results |= dict(zip(keys, run_all(jobs, workers)))

    found = {}
    for cell in cells:
        index = indices[cell.name]
        for corner in corners:
            mine = {key[2:]: value for key, value in results.items() if key[:2] == (cell.name, corner.name)}
            found.setdefault(cell.name, {})[corner.name] = assemble(cell, corner, index, mine)
    return found


def pin_toggles(cell, corner, setup, index, reference, work, points):
    """Toggles for the pins whose capacitance no table run gives: the mode pin and inputs with no arc."""
    slew, load = index.slews[0], index.loads[0]
    half = half_window(setup, slew, load, reference)
    toggles = {}
    for pin in cell.inputs:
        if not cell.function.side_states(pin):
            others = {other: 0 for other in cell.inputs if other != pin}
            held = held_levels(cell, others)
            toggles[pin] = Toggle(cell, corner, setup, pin, 0, held, slew, load, half,
                                  toggle_folder(work, cell, corner, "pin", pin, held, slew, load))
    if cell.mode_pin:
        held = tuple(mode_state(cell).items())
        toggles[cell.mode_pin] = Toggle(cell, corner, setup, cell.mode_pin, cell.level, held, slew, load, half,
                                        toggle_folder(work, cell, corner, "pin", cell.mode_pin, held, slew, load))
    return {pin: dataclasses.replace(toggle, settled=settled_currents(toggle, points), supply=False) for pin, toggle in toggles.items()}


def capacitance(halves, vdd, what):
    """(rise, fall) in pF from the charge the toggled pin's source delivered in each half."""
    if any(half.charge is None for half in halves):
        raise CharError(f"{what}: a run measured no charge")
    rise = [half.charge / vdd for half in halves if half.input_rising]
    fall = [-half.charge / vdd for half in halves if not half.input_rising]
    if len(rise) != 1 or len(fall) != 1 or min(rise + fall) <= 0:
        raise CharError(f"{what}: charge over swing gives rise {rise} and fall {fall} F, not one positive value each")
    return rise[0] * 1e12, fall[0] * 1e12


def arc_tables(cell, corner, index, results, related, states, what):
    """{edge: {kind: rows}} of one arc, each entry from the slowest of its side states."""
    vdd = corner.vdd
    tables = {}
    for edge in EDGES:
        rows = {kind: [] for kind in ("delay", "slew", "power", "state")}
        for row in range(len(index.slews)):
            for kind in rows:
                rows[kind].append([])
            for column, load in enumerate(index.loads):
                candidates = []
                for state in states:
                    halves = results["table", (related, state, row, column)]
                    half = next(half for half in halves if half.output_rising == (edge == "rise"))
                    candidates.append((state, measure.Edge(half.delay, half.slew, half.energy)))
                state, chosen = measure.slowest(candidates)
                if chosen.energy is None:
                    raise CharError(f"{cell.name} at {corner.name}, {what} {edge}: no energy measured")
                # The load's own C * VDD^2 is drawn on the rising edge and taken out there.
                power = chosen.energy * 1e12 - (load * vdd ** 2 if edge == "rise" else 0)
                for kind, value in zip(rows, (chosen.delay, chosen.slew, power, state)):
                    rows[kind][-1].append(value)
        tables[edge] = rows
    return tables


def assemble(cell, corner, index, results):
    vdd = corner.vdd
    tables, senses, capacitances, conditions = {}, {}, {}, {}
    for related in cell.inputs:
        arcs = arc_states(cell, related)
        if not arcs:
            continue
        for condition, states in arcs:
            name, what = related, f"{related} to {cell.output}"
            if condition is not None:
                name, what = arc_name(related, condition), f"{what} when {when(condition)}"
                conditions[name] = (related, condition)
            senses[name] = cell.function.sense(related)
            tables[name] = arc_tables(cell, corner, index, results, related, states, what)
        states = [state for _, labels in arcs for state in labels]
        pairs = [capacitance(results["table", (related, state, 0, 0)], vdd, f"{cell.name} at {corner.name}, pin {related}")
                 for state in states]
        # A driver must be sized for the side state that loads it most.
        capacitances[related] = (max(rise for rise, _ in pairs), max(fall for _, fall in pairs))
    for pin in [*cell.inputs, cell.mode_pin]:
        if ("pin", pin) in results:
            capacitances[pin] = capacitance(results["pin", pin], vdd, f"{cell.name} at {corner.name}, pin {pin}")
    leakage = {key[1]: value for key, value in results.items() if key[0] == "leakage"}
    for state, watts in leakage.items():
        if not watts > 0:
            raise CharError(f"{cell.name} at {corner.name}: leakage {watts} W in state {state} is not positive")
    return Result(tables, senses, capacitances, leakage, conditions)
