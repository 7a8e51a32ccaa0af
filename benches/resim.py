# Liberty re-simulation engine

import math
import os
import re
import subprocess
import tomllib

KIT = "ihp-sg13g2"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Liberty slews run from 20% to 80% of a straight ramp
SLEW_SHARE = 0.6

# Allowed error of a re-simulated time: 2 ps or 5% of the simulated value
TIME_FLOOR = 2e-12
TIME_SHARE = 0.05

# Housekeeping edges that no figure reads
FAST_RAMP = 50e-12

# Charge integrators: 1 V for each fC, and a leak whose time constant of
# 10 us keeps the operating point defined
INTEGRATOR_C = 1e-15
INTEGRATOR_R = 1e10

# Start-up sequence of a flip-flop, before the corner's wait factor
T_RELEASE = 0.3e-9
T_CAPTURE = 0.8e-9
T_CAPTURE_END = 1.6e-9
T_CLOCK = 2.0e-9
T_LEVELS = 2.4e-9
T_READY = 3.0e-9

LOG_FAILURES = ("error", "failed", "too small", "abort", "singular", "no such", "not available", "fatal",
                "non-increasing")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- figures

def time_error(simulated, liberty):
    """Error of a Liberty time in units of its allowed tolerance."""
    return (simulated - liberty) / max(TIME_FLOOR, TIME_SHARE * abs(simulated))


def ratio(simulated, liberty):
    if not liberty > 0:
        raise BenchError(f"a Liberty value of {liberty} cannot be compared as a ratio")
    return simulated / liberty


def greatest(values):
    values = list(values)
    if not values:
        raise BenchError("no value to take the greatest of")
    return max(values)


def full_ramp(slew):
    return slew / SLEW_SHARE


def settles(final, extreme, expect_high, steady, vdd):
    """A trial passes when the output ends within 10% of the expected rail
    and, where it started at that rail, never crossed the middle."""
    if expect_high:
        return final > 0.9 * vdd and (not steady or extreme > 0.5 * vdd)
    return final < 0.1 * vdd and (not steady or extreme < 0.5 * vdd)


# ---------------------------------------------------------------- cell function

class Function:
    """Inputs, outputs and the flip-flop group of a cell's function.toml."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise BenchError(f"no function file {path}")
        with open(path, "rb") as f:
            try:
                data = tomllib.load(f)
            except tomllib.TOMLDecodeError as e:
                raise BenchError(f"{path}: {e}")
        try:
            self.cell = data["cell"]
            self.inputs = list(data["inputs"])
            self.outputs = {o["name"]: o["function"] for o in data["output"]}
            ff = data["ff"]
            self.clock = ff["clocked_on"]
            self.next_state = ff["next_state"]
            clear = ff["clear"]
        except (KeyError, TypeError) as e:
            raise BenchError(f"{path}: missing {e}")
        found = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", clear)
        if not found or found.group(2) not in self.inputs:
            raise BenchError(f"{path}: cannot read the clear '{clear}'")
        self.clear = found.group(2)
        self.clear_active = 0 if found.group(1) else 1
        for name, function in self.outputs.items():
            if function not in ("IQ", "IQN"):
                raise BenchError(f"{path}: output {name} is {function}, neither IQ nor IQN")
        self.data = [p for p in self.inputs if p not in (self.clock, self.clear)]

    def evaluate(self, data, iq):
        """Next state for data levels (pin to 0 or 1) and the stored value."""
        return evaluate(self.next_state, dict(data, IQ=iq))

    def output(self, name, iq):
        return iq if self.outputs[name] == "IQ" else 1 - iq

    def loading(self, iq):
        """A data vector that loads iq from either stored value."""
        for vector in assignments(self.data):
            if self.evaluate(vector, 0) == iq and self.evaluate(vector, 1) == iq:
                return vector
        raise BenchError(f"{self.cell}: no data vector loads {iq}")


def evaluate(text, values):
    """Value of a Liberty function of !, &, | and parentheses."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|()]|\S", text)
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        token = peek()
        if token == "!":
            take()
            return 1 - single()
        if token == "(":
            take()
            value = either()
            if peek() != ")":
                raise BenchError(f"cannot read the function {text}")
            take()
            return value
        if token is None or token not in values:
            raise BenchError(f"the function {text} names {token}, which is neither a data pin nor IQ")
        take()
        return values[token]

    value = either()
    if position != len(tokens):
        raise BenchError(f"cannot read the function {text}")
    return value


def assignments(pins):
    for n in range(2 ** len(pins)):
        yield {pin: (n >> (len(pins) - 1 - i)) & 1 for i, pin in enumerate(pins)}


# ---------------------------------------------------------------- set-up

class Setup:
    """Where and how a bench simulates one cell at one corner."""

    def __init__(self, cell, netlist, header, folder, vdd, wait, init, function, liberty=None):
        self.cell = cell
        self.netlist = netlist
        self.header = header
        self.folder = folder
        self.vdd = vdd
        self.wait = wait
        self.init = init
        self.function = function
        self.liberty = liberty
        self.ports = subcircuit_ports(netlist, cell)
        self.reltol = 1e-4
        self.max_step = 1e-12
        self.extra = ""


def environment(cell, root="."):
    """Set-up from the variables that signoff gives a command bench."""
    values = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_PROCESS", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        values[name] = os.environ[name]
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is no number: {values['SIGNOFF_VDD']}")
    corner = values["SIGNOFF_CORNER"]
    # slow corners get longer settling windows
    wait = 2.0 if values["SIGNOFF_PROCESS"] == "ss" else 1.0
    function = Function(os.path.join(root, "cells", cell, "function.toml"))
    return Setup(cell, values["SIGNOFF_NETLIST"], values["SIGNOFF_HEADER"], values["SIGNOFF_DIR"], vdd, wait,
                 spiceinit(values["PDK_ROOT"]), function, os.path.join(root, "lib", f"iterflop_{corner}.lib"))


def spiceinit(pdk_root, kit=KIT):
    folder = os.path.join(pdk_root, kit, "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    for model in OSDI_MODELS:
        path = os.path.join(folder, model)
        if not os.path.isfile(path):
            raise BenchError(f"the kit has no {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def joined_lines(path):
    if not os.path.isfile(path):
        raise BenchError(f"no netlist {path}")
    lines = []
    with open(path) as f:
        for line in f:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuit_ports(path, cell):
    for line in joined_lines(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise BenchError(f"{path} has no subcircuit {cell}")


def subcircuit_text(path, cell):
    """The lines of one subcircuit of a library netlist."""
    out, inside = [], False
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        if inside:
            out.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(out) + "\n"
    raise BenchError(f"{path} has no complete subcircuit {cell}")


# ---------------------------------------------------------------- stimuli

class Wave:
    """A piecewise-linear source: a start level and straight ramps, each
    given by the time of its middle."""

    def __init__(self, level):
        self.level = level
        self.edges = []

    def step(self, middle, ramp, level):
        self.edges.append((middle, ramp, level))
        return self

    def points(self):
        out = [(0.0, self.level)]
        level = self.level
        for middle, ramp, to in self.edges:
            start, end = middle - ramp / 2, middle + ramp / 2
            if not (start > out[-1][0] and end > start):
                raise BenchError(f"stimulus edges overlap at {start:.4e} s")
            out += [(start, level), (end, to)]
            level = to
        return out

    def source(self, name, node):
        # constant level
        if not self.edges:
            return f"v{name} {node} 0 dc {self.level:.6g}"
        body = " ".join(f"{t:.15e} {v:.6g}" for t, v in self.points())
        return f"v{name} {node} 0 pwl({body})"


def flop_waves(setup, iq, levels):
    """Waves that load iq and then set every input to its level, which holds
    from T_READY on. The clear may stay active only with iq = 0."""
    f, k, vdd = setup.function, setup.wait, setup.vdd
    if levels[f.clear] == f.clear_active and iq:
        raise BenchError("a state with the clear active holds 0")
    inactive = 1 - f.clear_active
    waves = {f.clear: Wave(f.clear_active * vdd).step(T_RELEASE * k, FAST_RAMP, inactive * vdd)}
    if levels[f.clear] != inactive:
        waves[f.clear].step(T_LEVELS * k, FAST_RAMP, levels[f.clear] * vdd)
    clock = Wave(0.0).step(T_CAPTURE * k, FAST_RAMP, vdd).step(T_CAPTURE_END * k, FAST_RAMP, 0.0)
    if levels[f.clock]:
        clock.step(T_CLOCK * k, FAST_RAMP, vdd)
    waves[f.clock] = clock
    load = f.loading(iq)
    for pin in f.data:
        waves[pin] = Wave(load[pin] * vdd)
        if levels[pin] != load[pin]:
            waves[pin].step(T_LEVELS * k, FAST_RAMP, levels[pin] * vdd)
    return waves


def describe(levels, iq=None):
    words = [f"{pin.lower().replace('_b', '')}{value}" for pin, value in levels.items()]
    if iq is not None:
        words.append(f"q{iq}")
    return "_".join(words)


# ---------------------------------------------------------------- decks and runs

class Deck:
    """One ngspice deck: instances of the cell with their sources, and the
    measures whose results a run returns by key."""

    def __init__(self, setup, title):
        self.setup = setup
        self.title = title
        self.lines = []
        self.measures = []
        self.stop = 0.0

    def instance(self, tag, waves, loads, connections=None):
        """The cell with its own node names, sources and output loads."""
        connections = connections or {}
        nodes = []
        for port in self.setup.ports:
            upper = port.upper()
            if upper in ("VDD", "VPWR"):
                nodes.append(connections.get(port, "vdd"))
            elif upper in ("VSS", "VGND"):
                nodes.append("0")
            else:
                nodes.append(connections.get(port, node(port, tag)))
        self.lines.append(f"x{tag} {' '.join(nodes)} {self.setup.cell}")
        for pin, wave in waves.items():
            self.lines.append(wave.source(f"{pin.lower()}_{tag}", connections.get(pin, node(pin, tag))))
        for pin, farads in loads.items():
            self.lines.append(f"cload_{pin.lower()}_{tag} {node(pin, tag)} 0 {farads:.6e}")

    def once(self, line):
        if line not in self.lines:
            self.lines.append(line)

    def integrator(self, source):
        """A node whose voltage integrates a voltage source's current. The
        solver integrates it with the circuit's own formula, so a charge taken
        from it does not depend on the time step as a measured integral does."""
        name = f"q{source}"
        self.lines += [f"f{name} {name} 0 {source} 1", f"c{name} {name} 0 {INTEGRATOR_C:g}",
                       f"r{name} {name} 0 {INTEGRATOR_R:g}"]
        return name

    def measure(self, key, text):
        self.measures.append((key, text))

    def until(self, time):
        self.stop = max(self.stop, time)

    def text(self):
        s = self.setup
        out = [f"* {s.cell} {self.title}", f".include {s.header}", f".include {s.netlist}"]
        if s.extra:
            out.append(s.extra.rstrip("\n"))
        out.append("vvdd vdd 0 {vdd}")
        out += self.lines
        out.append(f".option method=gear reltol={s.reltol:g}")
        out.append(".control")
        # Keep the largest step a millionth under its nominal value. With a round
        # step, ngspice stopped on a step of 1e-24 s at breakpoints that lay a
        # whole number of steps after the one before.
        step = s.max_step * (1 - 1e-6)
        out.append(f"tran {step:.6e} {self.stop:.12e} 0 {step:.6e}")
        for n, (key, text) in enumerate(self.measures):
            out.append(f"meas tran m{n} {text}")
            out.append(f"print m{n} >> results.txt")
        out += ["quit", ".endc", ".end"]
        return "\n".join(out) + "\n"


def node(pin, tag):
    return f"{pin.lower()}_{tag}"


def read_results(text, names):
    """Values of lines 'mN = number' in measure order; every line must parse."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.fullmatch(r"\s*(m\d+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"results line {number} cannot be read: '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"results line {number} holds no number: '{line}'")
        if not math.isfinite(value) or match.group(1) in found:
            raise BenchError(f"results line {number} is not finite or repeats a measure: '{line}'")
        found[match.group(1)] = value
    out = {}
    for n, key in enumerate(names):
        if f"m{n}" not in found:
            raise BenchError(f"no result for {key}")
        out[key] = found[f"m{n}"]
    return out


def run(deck, name):
    """Run a deck in its own folder with one ngspice process and return its results by key."""
    folder = os.path.join(deck.setup.folder, name)
    os.makedirs(folder, exist_ok=True)
    for stale in ("results.txt", "ngspice.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck.text())
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(deck.setup.init)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH")
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as f:
        f.write(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} (exit {done.returncode})")
    for line in log.splitlines():
        if any(mark in line.lower() for mark in LOG_FAILURES):
            raise BenchError(f"ngspice in {folder} reported: {line.strip()}")
    path = os.path.join(folder, "results.txt")
    if not os.path.isfile(path):
        raise BenchError(f"ngspice in {folder} wrote no results")
    with open(path) as f:
        return read_results(f.read(), [key for key, _ in deck.measures])


# ---------------------------------------------------------------- measures

def cross(node_name, level, rising, after):
    return f"when v({node_name})={level:.6g} {'rise' if rising else 'fall'}=1 td={after:.12e}"


def transition(node_name, rising, vdd, after):
    """Time from 20% to 80% of the swing, in the direction of the edge."""
    first, last = (0.2, 0.8) if rising else (0.8, 0.2)
    sense = "rise" if rising else "fall"
    return (f"trig v({node_name}) val={first * vdd:.6g} td={after:.12e} {sense}=1 "
            f"targ v({node_name}) val={last * vdd:.6g} td={after:.12e} {sense}=1")


def value_at(node_name, time):
    return f"find v({node_name}) at={time:.12e}"


def extreme(node_name, lowest, start, end):
    return f"{'min' if lowest else 'max'} v({node_name}) from={start:.12e} to={end:.12e}"


def charge(start_value, end_value):
    """Integral of a source's current from its integrator's voltages, negative
    while the source delivers charge, as ngspice signs the current."""
    return (start_value - end_value) * INTEGRATOR_C


def average(source, start, end):
    return f"avg i({source}) from={start:.12e} to={end:.12e}"


def event_energy(charge, leakage, window, vdd, rising_loads):
    """Supply energy of an event less leakage over its window and less the
    CV squared of every output load that it charged. The charge and leakage
    are those of the supply source, negative while it delivers."""
    return -vdd * (charge - leakage * window) - sum(rising_loads) * vdd * vdd


# ---------------------------------------------------------------- searches

class Search:
    """One bisection: a bracket whose low end fails and high end passes,
    halved a fixed number of times. trial(deck, tag, value) adds one trial
    to a deck and returns a judge of its results, which gives whether it
    passed and a record of measured values."""

    def __init__(self, name, low, high, steps, trial):
        self.name = name
        self.low = low
        self.high = high
        self.steps = steps
        self.trial = trial


def steps_below(width, resolution):
    """Halvings that bring a bracket below the resolution."""
    return max(1, math.ceil(math.log2(width / resolution)))


def bisect(setup, title, searches, progress=print):
    """Run several searches side by side, one deck per step with one trial
    of each. Returns each search's passing end and its record."""
    if not searches:
        raise BenchError("no search to run")
    deck = Deck(setup, f"{title}, bracket ends")
    judges = [(s, s.trial(deck, f"{i}l", s.low), s.trial(deck, f"{i}h", s.high)) for i, s in enumerate(searches)]
    results = run(deck, f"{title}.ends")
    low, high, record = {}, {}, {}
    for s, judge_low, judge_high in judges:
        passed_low, _ = judge_low(results)
        passed_high, record_high = judge_high(results)
        if passed_low or not passed_high:
            raise BenchError(f"{s.name}: bracket {s.low * 1e12:.1f} to {s.high * 1e12:.1f} ps does not hold "
                             f"(low end {'passes' if passed_low else 'fails'}, high end {'passes' if passed_high else 'fails'})")
        low[s.name], high[s.name], record[s.name] = s.low, s.high, record_high
    for step in range(max(s.steps for s in searches)):
        active = [s for s in searches if step < s.steps]
        deck = Deck(setup, f"{title}, step {step + 1}")
        judges = []
        for i, s in enumerate(active):
            middle = (low[s.name] + high[s.name]) / 2
            judges.append((s, middle, s.trial(deck, str(i), middle)))
        results = run(deck, f"{title}.step{step + 1:02d}")
        for s, middle, judge in judges:
            passed, values = judge(results)
            if passed:
                high[s.name], record[s.name] = middle, values
            else:
                low[s.name] = middle
        progress(f"{title}: step {step + 1}, " + ", ".join(
            f"{s.name} {low[s.name] * 1e12:.2f} to {high[s.name] * 1e12:.2f} ps" for s in active))
    return {s.name: (high[s.name], record[s.name]) for s in searches}
