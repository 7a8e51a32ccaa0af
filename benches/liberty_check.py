#!/usr/bin/env python3
# Liberty re-simulation benches

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty  # noqa: E402
from resim import (  # noqa: E402
    T_READY, BenchError, Deck, Search, Wave, assignments, average, bisect, charge, cross, describe,
    environment, event_energy, extreme, flop_waves, full_ramp, greatest, ratio, run, settles,
    steps_below, subcircuit_text, time_error, transition, value_at)

# Liberty index points that the benches use (ns, pF)
FAST = 0.0186
MIDDLE = 0.3294
SLOW = 2.5074
LOADS = (0.0234, 0.0648)
SMALLEST_LOAD = 0.001

# Kit driver of the driven setup bench
DRIVER_SLEW = 0.0966
CONSTRAINT_LOAD = 4e-15
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVER = "sg13g2_buf_1"

# Searches stop once their bracket is below this width
RESOLUTION = 1e-12


def prefix(setup):
    return setup.cell.split("_")[0].lower()


def label(value):
    return f"{value:g}".replace(".", "p")


def watched_output(setup):
    """The first output that follows the stored value."""
    for name, function in setup.function.outputs.items():
        if function == "IQ":
            return name
    raise BenchError(f"{setup.cell} has no output that follows the stored value")


def cell_group(library, setup):
    return liberty.named(library, "cell", setup.cell)


# ---------------------------------------------------------------- input capacitance

def quiet_states(function, pin):
    """Levels of the other inputs and stored values in which toggling the pin moves no output."""
    f = function
    others = [p for p in f.inputs if p != pin]
    for levels in assignments(others):
        for iq in (0, 1):
            clear_on = pin != f.clear and levels[f.clear] == f.clear_active
            if clear_on and iq:
                continue
            if pin == f.clear:
                quiet = iq == 0
            elif pin == f.clock:
                quiet = clear_on or f.evaluate({p: levels[p] for p in f.data}, iq) == iq
            else:
                quiet = True
            if quiet:
                yield levels, iq


def measure_capacitance(setup, pin, slew, progress=print):
    """Capacitance of a pin toggled in every quiet state, as the charge from an
    ideal ramp over the swing: {state: {"rise": F, "fall": F}}."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    ramp = full_ramp(slew)
    phase = 1.5e-9 * k
    rest = 1 - f.clear_active if pin == f.clear else 0
    first = T_READY * k + 0.2e-9 + ramp / 2
    deck = Deck(setup, f"capacitance of {pin}")
    states = []
    for n, (levels, iq) in enumerate(quiet_states(f, pin)):
        tag = f"s{n}"
        waves = flop_waves(setup, iq, dict(levels, **{pin: rest}))
        waves[pin].step(first, ramp, (1 - rest) * vdd).step(first + phase, ramp, rest * vdd)
        deck.instance(tag, waves, {o: 1e-15 for o in f.outputs})
        start, end = first - ramp / 2, first - ramp / 2 + 2 * phase
        counter = deck.integrator(f"v{pin.lower()}_{tag}")
        for n, time in enumerate((start, start + phase, end)):
            deck.measure(f"{tag}.q{n}", value_at(counter, time))
        for o in f.outputs:
            deck.measure(f"{tag}.{o}.start", value_at(f"{o.lower()}_{tag}", start))
            deck.measure(f"{tag}.{o}.low", extreme(f"{o.lower()}_{tag}", True, start, end))
            deck.measure(f"{tag}.{o}.high", extreme(f"{o.lower()}_{tag}", False, start, end))
        deck.until(end + 10e-12)
        states.append((tag, levels, iq))
    if not states:
        raise BenchError(f"{pin} has no state in which it moves no output")
    results = run(deck, f"capacitance.{pin}")
    out = {}
    for tag, levels, iq in states:
        name = describe(levels, iq)
        for o in f.outputs:
            level = f.output(o, iq)
            start, low, high = (results[f"{tag}.{o}.{m}"] for m in ("start", "low", "high"))
            near = start > 0.9 * vdd if level else start < 0.1 * vdd
            stays = low > 0.5 * vdd if level else high < 0.5 * vdd
            if not (near and stays):
                raise BenchError(f"{pin} in state {name}: output {o} is not held at {level} "
                                 f"(from {start:.3f} V, between {low:.3f} and {high:.3f} V)")
        values = {}
        for edge, rising in ((0, rest == 0), (1, rest != 0)):
            flow = charge(results[f"{tag}.q{edge}"], results[f"{tag}.q{edge + 1}"])
            farads = (-flow if rising else flow) / vdd
            if farads <= 0:
                raise BenchError(f"{pin} in state {name}: a charge of {flow:.4e} C gives no capacitance")
            values["rise" if rising else "fall"] = farads
        out[name] = values
        progress(f"capacitance: {setup.cell} {pin}, {name}: rise {values['rise'] * 1e15:.3f} fF, "
                 f"fall {values['fall'] * 1e15:.3f} fF")
    return out


def capacitance(setup, library, progress=print):
    cell = cell_group(library, setup)
    figures = []
    for pin in setup.function.inputs:
        measured = measure_capacitance(setup, pin, FAST * 1e-9, progress)
        base = f"{prefix(setup)}_{pin.lower()}_cap"
        for direction in ("rise", "fall"):
            for state, values in measured.items():
                figures.append((f"{base}_{direction}_{state}", values[direction] * 1e15, "fF"))
            simulated = greatest(values[direction] for values in measured.values()) * 1e15
            table = liberty.attribute(liberty.named(cell, "pin", pin), f"{direction}_capacitance") * 1e3
            figures += [(f"{base}_{direction}", simulated, "fF"), (f"{base}_{direction}_lib", table, "fF"),
                        (f"{base}_{direction}_ratio", ratio(simulated, table), "")]
    return figures


# ---------------------------------------------------------------- setup and hold of a data pin

def constraint_states(function, pin, rising):
    """Side states of a data pin's edge: (other data levels, iq, stored before, stored after)."""
    f = function
    old, new = (0, 1) if rising else (1, 0)
    others = [p for p in f.data if p != pin]
    out = []
    for levels in assignments(others):
        for iq in (0, 1):
            before = f.evaluate(dict(levels, **{pin: old}), iq)
            after = f.evaluate(dict(levels, **{pin: new}), iq)
            if before != after:
                out.append((levels, iq, before, after))
    if not out:
        raise BenchError(f"{pin} never changes the stored value")
    return out


def data_searches(setup, kind, pin, rising, data_slew, clock_slew, driver=None):
    """Setup or hold searches of a data pin at one point, one for each side
    state. The searched value is the data edge's lead on the clock for a setup
    and its lag for a hold, and larger values pass. With a driver, the data
    ramp is the driver's input, and each trial records the pin's own middle
    crossing and slew."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    output = watched_output(setup)
    sd, sc = full_ramp(data_slew), full_ramp(clock_slew)
    old, new = (0, 1) if rising else (1, 0)
    if kind == "setup":
        low, high = -(1.0e-9 * k + (sd + sc) / 2), 1.5e-9 * k + (sd + sc) / 2
        sign = -1
    else:
        low, high = -(1.5e-9 * k + (sd + sc) / 2), 1.0e-9 * k + (sd + sc) / 2
        sign = 1
    clock_edge = T_READY * k + 0.2e-9 + max(-low, high) + sd / 2
    observe = clock_edge + sc / 2 + 1.5e-9 * k
    searches = []
    for levels, iq, before, after in constraint_states(f, pin, rising):
        stored = after if kind == "setup" else before
        expect_high = f.output(output, stored) == 1
        steady = f.output(output, iq) == f.output(output, stored)
        inputs = dict(levels, **{pin: old, f.clock: 0, f.clear: 1 - f.clear_active})
        name = describe(levels, iq)

        def trial(deck, tag, value, inputs=inputs, iq=iq, expect_high=expect_high, steady=steady):
            waves = flop_waves(setup, iq, inputs)
            waves[pin].step(clock_edge + sign * value, sd, new * vdd)
            waves[f.clock].step(clock_edge, sc, vdd)
            connections = {}
            if driver:
                # the driver's input takes the pin's wave, on a supply of its own
                pin_node = f"{pin.lower()}_{tag}"
                deck.once("vvdrive vdrive 0 {vdd}")
                deck.lines.append(f"xdrive{tag} {pin_node} drive_{tag} vdrive 0 {driver}")
                deck.lines.append(waves.pop(pin).source(f"drive_{tag}", f"drive_{tag}"))
                connections[pin] = pin_node
            deck.instance(tag, waves, dict({o: 1e-15 for o in f.outputs}, **{output: CONSTRAINT_LOAD}), connections)
            watched = f"{output.lower()}_{tag}"
            ready = T_READY * k
            deck.measure(f"{tag}.final", value_at(watched, observe))
            deck.measure(f"{tag}.extreme", extreme(watched, expect_high, ready, observe))
            if driver:
                deck.measure(f"{tag}.cross", cross(f"{pin.lower()}_{tag}", vdd / 2, rising, ready))
                deck.measure(f"{tag}.slew", transition(f"{pin.lower()}_{tag}", rising, vdd, ready))
            deck.until(max(observe, clock_edge + sign * value + sd / 2) + 10e-12)

            def judge(results):
                passed = settles(results[f"{tag}.final"], results[f"{tag}.extreme"], expect_high, steady, vdd)
                record = {key: results[f"{tag}.{key}"] for key in ("cross", "slew") if driver}
                return passed, record
            return judge

        searches.append(Search(name, low, high, steps_below(high - low, RESOLUTION), trial))
    return searches, clock_edge


def worst_side(sides):
    """The (time, slew) pair of the side state with the greatest time."""
    if not sides:
        raise BenchError("no side state to take the greatest of")
    return max(sides, key=lambda side: side[0])


def driven_setup(setup, library, driver_path, progress=print):
    """Setup of D with a kit cell driving the pin, referred to the pin's own
    middle crossing and compared with the Liberty at the pin's own slew."""
    cell = cell_group(library, setup)
    setup.extra = subcircuit_text(driver_path, DRIVER)
    pin = "D"
    figures = []
    for rising in (True, False):
        direction = "rise" if rising else "fall"
        searches, clock_edge = data_searches(setup, "setup", pin, rising, DRIVER_SLEW * 1e-9, FAST * 1e-9, DRIVER)
        found = bisect(setup, f"setup_{pin}_{direction}_driven", searches, progress)
        base = f"{prefix(setup)}_setup_{pin.lower()}_{direction}_driven"
        sides = []
        for name, (value, record) in found.items():
            setup_time = clock_edge - record["cross"]
            sides.append((setup_time, record["slew"]))
            figures += [(f"{base}_{name}", setup_time * 1e12, "ps"), (f"{base}_slew_{name}", record["slew"] * 1e12, "ps")]
        simulated, slew = worst_side(sides)
        group = liberty.subgroup(liberty.timing(cell, pin, setup.function.clock, "setup_rising"), f"{direction}_constraint")
        table = liberty.interpolate(group, slew * 1e9, FAST) * 1e-9
        figures += [(base, simulated * 1e12, "ps"), (f"{base}_slew", slew * 1e12, "ps"),
                    (f"{base}_lib", table * 1e12, "ps"), (f"{base}_err", time_error(simulated, table), "")]
    return figures


def hold(setup, library, progress=print):
    """Hold of D rising at the largest data and clock slews, the greater of the side states."""
    cell = cell_group(library, setup)
    pin = "D"
    searches, clock_edge = data_searches(setup, "hold", pin, True, SLOW * 1e-9, SLOW * 1e-9)
    found = bisect(setup, f"hold_{pin}_rise_slow", searches, progress)
    base = f"{prefix(setup)}_hold_{pin.lower()}_rise_slow"
    figures = [(f"{base}_{name}", value * 1e12, "ps") for name, (value, _) in found.items()]
    simulated = greatest(value for value, _ in found.values())
    group = liberty.subgroup(liberty.timing(cell, pin, setup.function.clock, "hold_rising"), "rise_constraint")
    table = liberty.at(group, SLOW, SLOW) * 1e-9
    figures += [(base, simulated * 1e12, "ps"), (f"{base}_lib", table * 1e12, "ps"),
                (f"{base}_err", time_error(simulated, table), "")]
    return figures


# ---------------------------------------------------------------- recovery and removal

def release_searches(setup, kind, clear_slew, clock_slew):
    """Recovery or removal of the clear from a settled reset: the clear held
    active, the clock low and the data at their levels from the start, so the
    transient begins at the operating point of the reset state."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    output = watched_output(setup)
    sr, sc = full_ramp(clear_slew), full_ramp(clock_slew)
    if kind == "recovery":
        low, high = -(1.0e-9 * k + (sr + sc) / 2), 1.5e-9 * k + (sr + sc) / 2
        sign, stored = -1, 1
    else:
        low, high = -(1.5e-9 * k + (sr + sc) / 2), 1.0e-9 * k + (sr + sc) / 2
        sign, stored = 1, 0
    clock_edge = 0.3e-9 * k + max(-low, high) + sr / 2
    observe = clock_edge + sc / 2 + 1.5e-9 * k
    expect_high = f.output(output, stored) == 1
    steady = f.output(output, 0) == f.output(output, stored)
    data = f.loading(1)
    inactive = (1 - f.clear_active) * vdd

    def trial(deck, tag, value):
        waves = {pin: Wave(level * vdd) for pin, level in data.items()}
        waves[f.clear] = Wave(f.clear_active * vdd).step(clock_edge + sign * value, sr, inactive)
        waves[f.clock] = Wave(0.0).step(clock_edge, sc, vdd)
        deck.instance(tag, waves, {o: 1e-15 for o in f.outputs})
        watched = f"{output.lower()}_{tag}"
        deck.measure(f"{tag}.final", value_at(watched, observe))
        deck.measure(f"{tag}.extreme", extreme(watched, expect_high, 0.0, observe))
        deck.until(max(observe, clock_edge + sign * value + sr / 2) + 10e-12)

        def judge(results):
            return settles(results[f"{tag}.final"], results[f"{tag}.extreme"], expect_high, steady, vdd), {}
        return judge

    name = f"{kind}_{slew_name(clear_slew)}_{slew_name(clock_slew)}"
    return Search(name, low, high, steps_below(high - low, RESOLUTION), trial)


def slew_name(seconds):
    return {FAST: "fast", SLOW: "slow"}.get(round(seconds * 1e9, 4), label(seconds * 1e12))


def release(setup, library, points, progress=print):
    cell = cell_group(library, setup)
    f = setup.function
    searches = [release_searches(setup, kind, clear_slew * 1e-9, clock_slew * 1e-9)
                for clear_slew, clock_slew in points for kind in ("recovery", "removal")]
    found = bisect(setup, "release", searches, progress)
    figures = []
    for (clear_slew, clock_slew), pair in zip(points, zip(searches[::2], searches[1::2])):
        for search in pair:
            kind = search.name.split("_")[0]
            simulated = found[search.name][0]
            group = liberty.subgroup(liberty.timing(cell, f.clear, f.clock, f"{kind}_rising"),
                                     "rise_constraint" if f.clear_active == 0 else "fall_constraint")
            table = liberty.at(group, clear_slew, clock_slew) * 1e-9
            base = f"{prefix(setup)}_{search.name}"
            figures += [(base, simulated * 1e12, "ps"), (f"{base}_lib", table * 1e12, "ps"),
                        (f"{base}_err", time_error(simulated, table), "")]
    return figures


# ---------------------------------------------------------------- clear slew

def measure_clear_slew(setup, output, slew, load, progress=print):
    """Output transition after the clear is asserted with the cell at 1, in
    every level of the clock and data: {state: seconds}."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    ramp = full_ramp(slew)
    falls = f.output(output, 1) == 1
    edge = T_READY * k + 0.2e-9 + ramp / 2
    end = edge + ramp / 2 + 2.0e-9 * k
    deck = Deck(setup, f"clear slew at {slew * 1e12:g} ps and {load * 1e15:g} fF")
    states = []
    for n, levels in enumerate(assignments([f.clock] + f.data)):
        tag = f"s{n}"
        waves = flop_waves(setup, 1, dict(levels, **{f.clear: 1 - f.clear_active}))
        waves[f.clear].step(edge, ramp, f.clear_active * vdd)
        deck.instance(tag, waves, dict({o: 1e-15 for o in f.outputs}, **{output: load}))
        watched = f"{output.lower()}_{tag}"
        deck.measure(f"{tag}.start", value_at(watched, edge - ramp / 2))
        deck.measure(f"{tag}.slew", transition(watched, not falls, vdd, edge - ramp / 2))
        deck.measure(f"{tag}.end", value_at(watched, end))
        states.append((tag, describe(levels)))
    deck.until(end + 10e-12)
    results = run(deck, f"clear_slew.{label(slew * 1e12)}ps.{label(load * 1e15)}ff")
    out = {}
    for tag, name in states:
        start, finish = results[f"{tag}.start"], results[f"{tag}.end"]
        if not ((start > 0.9 * vdd and finish < 0.1 * vdd) if falls else (start < 0.1 * vdd and finish > 0.9 * vdd)):
            raise BenchError(f"clear in state {name}: {output} went from {start:.3f} V to {finish:.3f} V")
        out[name] = results[f"{tag}.slew"]
    progress(f"clear slew: {setup.cell} at {slew * 1e12:g} ps and {load * 1e15:g} fF, "
             + ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in out.items()))
    return out


def clear_slew(setup, library, progress=print):
    cell = cell_group(library, setup)
    f = setup.function
    output = watched_output(setup)
    kind = "fall_transition" if f.output(output, 0) == 0 else "rise_transition"
    group = liberty.subgroup(liberty.timing(cell, output, f.clear, "clear"), kind)
    figures = []
    for slew in (FAST, MIDDLE, SLOW):
        for load in LOADS:
            measured = measure_clear_slew(setup, output, slew * 1e-9, load * 1e-12, progress)
            base = f"{prefix(setup)}_clear_slew_{label(slew * 1e3)}ps_{label(load * 1e3)}ff"
            figures += [(f"{base}_{name}", value * 1e12, "ps") for name, value in measured.items()]
            simulated = greatest(measured.values())
            table = liberty.at(group, slew, load) * 1e-9
            figures += [(base, simulated * 1e12, "ps"), (f"{base}_lib", table * 1e12, "ps"),
                        (f"{base}_err", time_error(simulated, table), "")]
    return figures


# ---------------------------------------------------------------- event energy

def measure_events(setup, slew, load, progress=print):
    """Supply energy of a capture of 1, and the mean supply energy of a clear
    from 1 over every level of the clock and the data, each event on its own
    supply: {event: (joules, {output: rises})}."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    ramp = full_ramp(slew)
    edge = T_READY * k + 0.2e-9 + ramp / 2
    window = 2.0e-9 * k
    start = edge - ramp / 2
    quiet = 0.5e-9 * k
    inactive = 1 - f.clear_active
    # the capture starts with the clock low; the clears start from each side state
    events = {"capture": (0, f.clock, vdd, dict(f.loading(1), **{f.clock: 0, f.clear: inactive}))}
    for clock in (0, 1):
        for data in assignments(f.data):
            levels = dict(data, **{f.clock: clock, f.clear: inactive})
            events[f"clear_{describe(dict(data, **{f.clock: clock}))}"] = (1, f.clear, f.clear_active * vdd, levels)
    deck = Deck(setup, "event energy")
    for tag, (iq, pin, level, levels) in events.items():
        waves = flop_waves(setup, iq, levels)
        waves[pin].step(edge, ramp, level)
        supply = f"vdd_{tag}"
        deck.lines.append(f"vsupply_{tag} {supply} 0 {{vdd}}")
        deck.instance(tag, waves, {o: load for o in f.outputs}, {p: supply for p in setup.ports if p.upper() in ("VDD", "VPWR")})
        counter = deck.integrator(f"vsupply_{tag}")
        deck.measure(f"{tag}.q0", value_at(counter, start))
        deck.measure(f"{tag}.q1", value_at(counter, start + window))
        deck.measure(f"{tag}.leakage", average(f"vsupply_{tag}", start + window, start + window + quiet))
        for o in f.outputs:
            deck.measure(f"{tag}.{o}.before", value_at(f"{o.lower()}_{tag}", start))
            deck.measure(f"{tag}.{o}.after", value_at(f"{o.lower()}_{tag}", start + window))
    deck.until(start + window + quiet + 10e-12)
    results = run(deck, "events")
    measured = {}
    for tag, (iq, pin, level, levels) in events.items():
        after_iq = 1 if tag == "capture" else 0
        moves = {}
        for o in f.outputs:
            before, after = results[f"{tag}.{o}.before"], results[f"{tag}.{o}.after"]
            want_before, want_after = f.output(o, iq), f.output(o, after_iq)
            held = (before > 0.9 * vdd if want_before else before < 0.1 * vdd) and \
                   (after > 0.9 * vdd if want_after else after < 0.1 * vdd)
            if not held:
                raise BenchError(f"{tag}: {o} went from {before:.3f} V to {after:.3f} V, not {want_before} to {want_after}")
            if want_before != want_after:
                moves[o] = want_after == 1
        rising = [load for o, up in moves.items() if up]
        flow = charge(results[f"{tag}.q0"], results[f"{tag}.q1"])
        energy = event_energy(flow, results[f"{tag}.leakage"], window, vdd, rising)
        measured[tag] = (energy, moves)
        progress(f"energy: {setup.cell} {tag}, {energy * 1e15:.2f} fJ")
    clears = [value for tag, value in measured.items() if tag.startswith("clear_")]
    return {"capture": measured["capture"], "clear": mean_event(clears)}


def mean_event(events):
    """Mean energy of events that move the same outputs the same way."""
    if not events:
        raise BenchError("no event to take the mean of")
    moves = events[0][1]
    if any(other != moves for _, other in events):
        raise BenchError("the events move different outputs")
    return (sum(energy for energy, _ in events) / len(events), moves)


def energy(setup, library, progress=print):
    """Event energy against the sum over every output's internal power of that event."""
    cell = cell_group(library, setup)
    f = setup.function
    related = {"capture": f.clock, "clear": f.clear}
    figures = []
    for event, (simulated, moves) in measure_events(setup, FAST * 1e-9, SMALLEST_LOAD * 1e-12, progress).items():
        base = f"{prefix(setup)}_{event}_energy"
        total = 0.0
        for output, rises in moves.items():
            group = liberty.internal_power(cell, output, related[event])
            tables = liberty.children(group, "rise_power" if rises else "fall_power") if group else []
            if len(tables) > 1:
                raise BenchError(f"{output} has {len(tables)} tables for one direction")
            value = liberty.at(tables[0], FAST, SMALLEST_LOAD) * 1e-12 if tables else 0.0
            figures.append((f"{base}_lib_{output.lower()}", value * 1e15, "fJ"))
            total += value
        figures += [(base, simulated * 1e15, "fJ"), (f"{base}_lib", total * 1e15, "fJ"),
                    (f"{base}_ratio", ratio(simulated, total), "")]
    return figures


# ---------------------------------------------------------------- command

BENCHES = ("capacitance", "driven_setup", "hold", "release", "clear_slew", "energy")

# Recovery and removal points (clear slew, clock slew), ns
RELEASE_POINTS = ((FAST, FAST), (FAST, SLOW), (SLOW, FAST), (SLOW, SLOW))


# Largest transient step of each bench. With the header and extracted netlist
# that `signoff sim signoff/iterflop.toml hold_a` wrote at commit 557b8f6,
# `benches/liberty_check.py hold A_dfre_1 --max-step S` gave a hold of D rising
# of -206.3, -185.1, -183.7, -183.7 and -183.7 ps for steps of 50, 10, 5, 2 and
# 1 ps at typ_1p20V_25C, on a bisection grid of 0.66 ps, and -312.5, -311.7,
# -311.7 and -311.7 ps for 10, 5, 2 and 1 ps at slow_1p08V_125C (grid 0.82 ps).
# A step five times smaller than 5 ps no longer moves the boundary, so the
# bisections and slews take 5 ps. The charges come from integrator nodes, which
# gave the same capacitances within 0.05% at 10 ps and 1 ps.
MAX_STEPS = {"capacitance": 10e-12, "driven_setup": 5e-12, "hold": 5e-12, "release": 5e-12, "clear_slew": 5e-12,
             "energy": 10e-12}


def figure_line(name, value, unit):
    return f"{name} = {value:.6g}" + (f" {unit}" if unit else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty re-simulation benches")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("cell")
    parser.add_argument("--max-step", type=float, help="largest transient step (s)")
    parser.add_argument("--points", type=int, default=len(RELEASE_POINTS), help="recovery and removal points to run")
    args = parser.parse_args(argv)
    try:
        setup = environment(args.cell)
        setup.max_step = args.max_step or MAX_STEPS[args.bench]
        library = liberty.read(setup.liberty)
        progress = lambda text: print(text, flush=True)  # noqa: E731
        if args.bench == "capacitance":
            figures = capacitance(setup, library, progress)
        elif args.bench == "driven_setup":
            figures = driven_setup(setup, library, os.path.join(os.environ["PDK_ROOT"], KIT_CELLS), progress)
        elif args.bench == "hold":
            figures = hold(setup, library, progress)
        elif args.bench == "release":
            figures = release(setup, library, RELEASE_POINTS[:args.points], progress)
        elif args.bench == "clear_slew":
            figures = clear_slew(setup, library, progress)
        else:
            figures = energy(setup, library, progress)
    except (BenchError, liberty.LibertyError) as e:
        print(f"liberty_check: {e}", file=sys.stderr)
        return 1
    for figure in figures:
        print(figure_line(*figure))
    return 0


if __name__ == "__main__":
    sys.exit(main())
