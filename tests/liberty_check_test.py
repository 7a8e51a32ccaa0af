#!/usr/bin/env python3
# Tests of the Liberty re-simulation benches

import math
import os
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import liberty  # noqa: E402
import liberty_check as bench  # noqa: E402
import resim  # noqa: E402

# An ideal flip-flop from switches and controlled sources, whose figures are
# worked out by hand below. The master follows the enable mux through 10 kOhm
# onto 10 fF (100 ps) while CLK is low, the slave copies it at once while CLK
# is high, and every switch turns at half supply.
IDEAL_FLOP = """* ideal flip-flop
.subckt ideal_dfre Q Q_N CLK D DE RESET_B VDD VSS
* D takes 10 fF, and 10 fF more while it rises
cd D VSS 10f
bd D VSS i = 10f*max(ddt(v(D)), 0)
bmux din VSS v = v(DE) > 0.6 ? v(D) : v(s)
sm din m VSS CLK low10k
cm m VSS 10f
em mb VSS m VSS 1
ss mb s CLK VSS high100
cs s VSS 10f
srm m VSS VSS RESET_B low10
srs s VSS VSS RESET_B low10
* clock buffer of 10 fF and clear buffer of 5 fF, both from VDD
sbp VDD cb CLK VSS high1k
sbn cb VSS VSS CLK low1k
cb cb VSS 10f
srp VDD rb VSS RESET_B low1k
srn rb VSS RESET_B VSS high1k
crb rb VSS 5f
* outputs through 1 kOhm from VDD or VSS
sqp VDD Q s VSS high1k
sqn Q VSS VSS s low1k
snp VDD Q_N VSS s low1k
snn Q_N VSS s VSS high1k
.model high100 sw vt=0.6 vh=0.001 ron=100 roff=1e12
.model high1k sw vt=0.6 vh=0.001 ron=1k roff=1e12
.model low10k sw vt=-0.6 vh=0.001 ron=10k roff=1e12
.model low1k sw vt=-0.6 vh=0.001 ron=1k roff=1e12
.model low10 sw vt=-0.6 vh=0.001 ron=10 roff=1e12
.ends
"""

IDEAL_FUNCTION = """cell = "ideal_dfre"
inputs = ["CLK", "D", "DE", "RESET_B"]

[[output]]
name = "Q"
function = "IQ"

[[output]]
name = "Q_N"
function = "IQN"

[ff]
clocked_on = "CLK"
next_state = "(D&DE)|(IQ&!DE)"
clear = "!RESET_B"
"""

# A driver of 2.5 kOhm, which with the 20 fF of a rising D makes a pole of 50 ps
RC_DRIVER = """* RC driver
.subckt rc_buf X A VDD VSS
ein n VSS A VSS 1
rout n X 2.5k
.ends
"""

IDEAL_LIBERTY = """library (test_typ_1p20V_25C) {
  cell (ideal_dfre) {
    pin (D) {
      direction : input;
      rise_capacitance : 0.020;
      fall_capacitance : 0.0105;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (c) {
          index_1 ("0.0186, 2.5074");
          index_2 ("0.0186, 2.5074");
          values ("-0.070, 0.1", "0.2, HOLD");
        }
      }
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (e) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0144, 0.1", "0.1, 0.1");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (e) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0072, 0.1", "0.1, 0.1");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        fall_power (e) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.0144, 0.1", "0.1, 0.1");
        }
      }
    }
  }
}
"""

failed = 0


def check(name, condition, detail=""):
    global failed
    print(("PASS " if condition else "FAIL ") + name + (f" ({detail})" if detail else ""), flush=True)
    failed += 0 if condition else 1


def fails(call):
    """True when the call raises one of the benches' errors."""
    try:
        call()
    except (resim.BenchError, liberty.LibertyError):
        return True
    return False


def ramp_response(u, ramp, taus, vdd):
    """Voltage u after the start of a ramp from 0 to vdd over ramp, behind one
    pole or two distinct poles. It is the ramp's difference of the integrated
    step response S."""
    def integrated(t):
        if t <= 0:
            return 0.0
        if len(taus) == 1:
            (a,) = taus
            return t - a * (1 - math.exp(-t / a))
        a, b = taus
        return t - (a * a * (1 - math.exp(-t / a)) - b * b * (1 - math.exp(-t / b))) / (a - b)
    return vdd / ramp * (integrated(u) - integrated(u - ramp))


def crossing(ramp, taus, vdd, level):
    """Time after the ramp's start at which the node reaches the level."""
    low, high = 0.0, 20 * (ramp + sum(taus))
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if ramp_response(middle, ramp, taus, vdd) < level else (low, middle)
    return high


def ideal_setup(folder):
    netlist = os.path.join(folder, "ideal.sp")
    header = os.path.join(folder, "header.sp")
    function = os.path.join(folder, "function.toml")
    for path, text in ((netlist, IDEAL_FLOP), (header, ".param vdd=1.2\n.temp 25\n"), (function, IDEAL_FUNCTION)):
        with open(path, "w") as f:
            f.write(text)
    setup = resim.Setup("ideal_dfre", netlist, header, folder, 1.2, 1.0, "set num_threads=1\nset numdgt=12\n",
                        resim.Function(function))
    setup.max_step = 0.5e-12
    return setup


def quiet(text):
    pass


def tolerance_tests():
    # 2 ps below 40 ps and 5% above it, taken of the simulated value
    check("2 ps over at 10 ps is one tolerance", abs(resim.time_error(10e-12, 8e-12) - 1) < 1e-9)
    check("2.1 ps over at 10 ps is past the tolerance", resim.time_error(10e-12, 7.9e-12) > 1)
    check("2.1 ps under at 10 ps is past the other side", resim.time_error(10e-12, 12.1e-12) < -1)
    check("5 ps over at 100 ps is one tolerance", abs(resim.time_error(100e-12, 95e-12) - 1) < 1e-9)
    check("5.1 ps over at 100 ps is past the tolerance", resim.time_error(100e-12, 94.9e-12) > 1)
    check("the 5% is of the simulated value, not the Liberty's", resim.time_error(100e-12, 105.2e-12) < -1)
    check("a negative time takes 5% of its size", abs(resim.time_error(-200e-12, -210e-12) - 1) < 1e-9)
    check("a ratio of 1.05 is at the limit", abs(resim.ratio(1.05, 1.0) - 1.05) < 1e-12)
    check("a ratio just past 1.05", resim.ratio(1.0501, 1.0) > 1.05)
    check("a ratio just past 0.95", resim.ratio(0.9499, 1.0) < 0.95)
    check("a Liberty value of zero fails as a ratio", fails(lambda: resim.ratio(1.0, 0.0)))


def greatest_tests():
    check("greatest of 2 and 1", resim.greatest([2.0, 1.0]) == 2.0)
    check("greatest of 1 and 2", resim.greatest([1.0, 2.0]) == 2.0)
    check("greatest of two negative holds", resim.greatest([-3e-12, -1e-12]) == -1e-12)
    check("greatest of nothing fails", fails(lambda: resim.greatest([])))
    for sides in ([(5.0, 30.0), (7.0, 40.0)], [(7.0, 40.0), (5.0, 30.0)]):
        check(f"worst side of {sides} keeps its own slew", bench.worst_side(sides) == (7.0, 40.0))
    check("worst side of nothing fails", fails(lambda: bench.worst_side([])))
    up = {"Q": False, "Q_N": True}
    check("mean of two clears", bench.mean_event([(30e-15, up), (50e-15, up)]) == (40e-15, up))
    check("mean of clears that move different outputs fails", fails(lambda: bench.mean_event([(30e-15, up), (50e-15, {"Q": False})])))
    check("mean of no clear fails", fails(lambda: bench.mean_event([])))


def pass_rule_tests():
    vdd = 1.2
    check("a rise that ends above 90% passes", resim.settles(1.09, 0.0, True, False, vdd))
    check("a rise that ends at 89% fails", not resim.settles(1.07, 0.0, True, False, vdd))
    check("a steady 1 that dips across the middle fails", not resim.settles(1.2, 0.59, True, True, vdd))
    check("a steady 1 that dips above the middle passes", resim.settles(1.2, 0.61, True, True, vdd))
    check("a fall that ends below 10% passes", resim.settles(0.11, 1.2, False, False, vdd))
    check("a steady 0 that bumps across the middle fails", not resim.settles(0.0, 0.61, False, True, vdd))


def function_tests(folder):
    path = os.path.join(folder, "function.toml")
    with open(path, "w") as f:
        f.write(IDEAL_FUNCTION)
    function = resim.Function(path)
    table = [function.evaluate({"D": d, "DE": de}, q) for d in (0, 1) for de in (0, 1) for q in (0, 1)]
    check("next state of the enable flip-flop", table == [0, 1, 0, 0, 0, 1, 1, 1], f"{table}")
    counts = {pin: len(list(bench.quiet_states(function, pin))) for pin in function.inputs}
    check("quiet states of each pin", counts == {"CLK": 10, "D": 12, "DE": 12, "RESET_B": 8}, f"{counts}")
    check("an unclosed parenthesis fails", fails(lambda: resim.evaluate("(D&DE", {"D": 1, "DE": 1})))
    check("a name that is no pin fails", fails(lambda: resim.evaluate("D&X", {"D": 1, "DE": 1})))
    with open(path, "w") as f:
        f.write(IDEAL_FUNCTION.replace('clear = "!RESET_B"\n', ""))
    check("a function without its clear fails", fails(lambda: resim.Function(path)))


def liberty_tests(folder):
    text = IDEAL_LIBERTY.replace("HOLD", "-0.2")
    library = liberty.parse(text)
    cell = liberty.named(library, "cell", "ideal_dfre")
    group = liberty.subgroup(liberty.timing(cell, "D", "CLK", "hold_rising"), "rise_constraint")
    check("a table value at an index point", liberty.at(group, 2.5074, 2.5074) == -0.2)
    middle = liberty.interpolate(group, (0.0186 + 2.5074) / 2, 0.0186)
    check("interpolation halfway along the first index", abs(middle - 0.065) < 1e-12, f"{middle}")
    quarter = liberty.interpolate(group, 0.0186, 0.0186 + (2.5074 - 0.0186) / 4)
    check("interpolation along the second index", abs(quarter - (-0.070 + 0.25 * 0.170)) < 1e-12, f"{quarter}")
    check("a point off the index fails", fails(lambda: liberty.at(group, 0.1, 0.0186)))
    check("a point outside the index fails", fails(lambda: liberty.interpolate(group, 3.0, 0.0186)))
    check("a missing timing group fails", fails(lambda: liberty.timing(cell, "D", "CLK", "setup_rising")))
    check("a missing pin fails", fails(lambda: liberty.timing(cell, "DE", "CLK", "hold_rising")))
    check("an unbalanced file fails", fails(lambda: liberty.parse(text + "}")))
    check("a truncated file fails", fails(lambda: liberty.parse(text[:len(text) // 2])))
    check("a table value that is no number fails",
          fails(lambda: liberty.at(liberty.subgroup(liberty.timing(liberty.named(liberty.parse(IDEAL_LIBERTY), "cell", "ideal_dfre"), "D", "CLK", "hold_rising"), "rise_constraint"), 0.0186, 0.0186)))
    short = liberty.parse(text.replace('values ("-0.070, 0.1", "0.2, -0.2");', 'values ("-0.070, 0.1");'))
    check("a table shorter than its index fails", fails(lambda: liberty.at(
        liberty.subgroup(liberty.timing(liberty.named(short, "cell", "ideal_dfre"), "D", "CLK", "hold_rising"), "rise_constraint"), 0.0186, 0.0186)))
    check("a missing Liberty file fails", fails(lambda: liberty.read(os.path.join(folder, "none.lib"))))
    check("an output without internal power for a pin gives none", liberty.internal_power(cell, "Q_N", "RESET_B") is None)


def run_tests(folder):
    setup = ideal_setup(folder)
    check("results lines are read by measure", resim.read_results("m0 = 1.5e-10\nm1 = -3\n", ["a", "b"]) == {"a": 1.5e-10, "b": -3.0})
    check("a results line that does not parse fails", fails(lambda: resim.read_results("m0 = 1\nsome text\n", ["a"])))
    check("a results line without a number fails", fails(lambda: resim.read_results("m0 = x\n", ["a"])))
    check("a missing result fails", fails(lambda: resim.read_results("m0 = 1\n", ["a", "b"])))
    check("a result that is not finite fails", fails(lambda: resim.read_results("m0 = nan\n", ["a"])))

    # a measure that never triggers
    deck = resim.Deck(setup, "no crossing")
    deck.lines.append("vin in 0 dc 0")
    deck.measure("t", resim.cross("in", 0.6, True, 0.0))
    deck.until(1e-9)
    check("a failed measure fails the run", fails(lambda: resim.run(deck, "no_crossing")))

    deck = resim.Deck(setup, "bad element")
    deck.lines.append("qbad in 0 nomodel")
    deck.measure("v", resim.value_at("vdd", 0.5e-9))
    deck.until(1e-9)
    check("a deck that ngspice refuses fails the run", fails(lambda: resim.run(deck, "bad_element")))

    check("a netlist without the cell fails", fails(lambda: resim.subcircuit_ports(setup.netlist, "nocell")))
    check("a kit that is not installed fails", fails(lambda: resim.spiceinit(os.environ.get("PDK_ROOT", "/"), "nokit")))
    saved = os.environ.get("PATH", "")
    os.environ["PATH"] = folder
    check("a missing ngspice fails", fails(lambda: resim.run(deck, "no_ngspice")))
    os.environ["PATH"] = saved


def bench_tests(folder):
    setup = ideal_setup(folder)
    vdd, tau = 1.2, 100e-12
    fast = bench.FAST * 1e-9
    ramp = resim.full_ramp(fast)

    # capacitance from charge: 20 fF rising and 10 fF falling in every state
    measured = bench.measure_capacitance(setup, "D", fast, quiet)
    rises = [v["rise"] for v in measured.values()]
    falls = [v["fall"] for v in measured.values()]
    check("D of the ideal flop has twelve quiet states", len(measured) == 12, f"{len(measured)}")
    check("rising capacitance is 20 fF", all(abs(c - 20e-15) < 0.2e-15 for c in rises), f"{min(rises) * 1e15:.3f} to {max(rises) * 1e15:.3f} fF")
    check("falling capacitance is 10 fF", all(abs(c - 10e-15) < 0.1e-15 for c in falls), f"{min(falls) * 1e15:.3f} to {max(falls) * 1e15:.3f} fF")

    # hold of D rising: the master must stay below half supply when the clock
    # closes it, so D may start its ramp up to the RC crossing before the clock
    hand = ramp / 2 - crossing(ramp, [tau], vdd, vdd / 2)
    searches, _ = bench.data_searches(setup, "hold", "D", True, fast, fast)
    found = resim.bisect(setup, "hold", searches, quiet)
    values = [v for v, _ in found.values()]
    check("hold of D rising by bisection", all(-0.5e-12 <= v - hand < 1.5e-12 for v in values),
          f"{[round(v * 1e12, 2) for v in values]} ps against {hand * 1e12:.2f} ps by hand")

    # setup through an RC driver: the pin lags the driver's input by the 50 ps
    # pole, and the master by the pole of 100 ps behind it; the setup counts
    # from the pin's own middle crossing, and the slew is the pin's own
    input_ramp = resim.full_ramp(bench.DRIVER_SLEW * 1e-9)
    pin_pole = 2.5e3 * 20e-15
    pin_middle = crossing(input_ramp, [pin_pole], vdd, vdd / 2)
    hand = crossing(input_ramp, [pin_pole, tau], vdd, vdd / 2) - pin_middle
    hand_slew = crossing(input_ramp, [pin_pole], vdd, 0.8 * vdd) - crossing(input_ramp, [pin_pole], vdd, 0.2 * vdd)
    driver = os.path.join(folder, "driver.sp")
    with open(driver, "w") as f:
        f.write(RC_DRIVER)
    setup.extra = resim.subcircuit_text(driver, "rc_buf")
    searches, clock_edge = bench.data_searches(setup, "setup", "D", True, bench.DRIVER_SLEW * 1e-9, fast, "rc_buf")
    found = resim.bisect(setup, "setup", searches, quiet)
    setup.extra = ""
    times = [clock_edge - record["cross"] for _, record in found.values()]
    slews = [record["slew"] for _, record in found.values()]
    check("setup of D rising at the driven pin", all(-0.5e-12 <= t - hand < 1.5e-12 for t in times),
          f"{[round(t * 1e12, 2) for t in times]} ps against {hand * 1e12:.2f} ps by hand")
    check("slew at the driven pin", all(abs(s - hand_slew) < 0.5e-12 for s in slews),
          f"{[round(s * 1e12, 2) for s in slews]} ps against {hand_slew * 1e12:.2f} ps by hand")

    # recovery and removal from reset: the master charges from 0 once the clear
    # is released and must reach half supply by the clock, RC ln 2
    hand = tau * math.log(2)
    searches = [bench.release_searches(setup, kind, fast, fast) for kind in ("recovery", "removal")]
    found = resim.bisect(setup, "release", searches, quiet)
    recovery, removal = (found[s.name][0] for s in searches)
    check("recovery by bisection", -0.5e-12 <= recovery - hand < 1.5e-12, f"{recovery * 1e12:.2f} ps against {hand * 1e12:.2f} ps")
    check("removal by bisection", -0.5e-12 <= removal + hand < 1.5e-12, f"{removal * 1e12:.2f} ps against {-hand * 1e12:.2f} ps")

    # clear slew: Q falls through 1 kOhm into its load, RC ln 4 from 20% to 80%
    load = bench.LOADS[0] * 1e-12
    hand = 1e3 * load * math.log(4)
    slews = bench.measure_clear_slew(setup, "Q", fast, load, quiet)
    check("clear slew in all eight states", len(slews) == 8 and all(abs(s - hand) < 0.3e-12 for s in slews.values()),
          f"{min(slews.values()) * 1e12:.2f} to {max(slews.values()) * 1e12:.2f} ps against {hand * 1e12:.2f} ps")

    # event energy: CV squared of the 10 fF clock buffer for a capture and of
    # the 5 fF clear buffer for a clear, without the outputs' loads
    events = bench.measure_events(setup, fast, 1e-15, quiet)
    capture, moves = events["capture"]
    check("capture energy", abs(capture - 10e-15 * vdd ** 2) < 0.15e-15, f"{capture * 1e15:.3f} fJ against 14.400 fJ")
    check("capture moves Q up and Q_N down", moves == {"Q": True, "Q_N": False}, f"{moves}")
    clear, moves = events["clear"]
    check("clear energy", abs(clear - 5e-15 * vdd ** 2) < 0.1e-15, f"{clear * 1e15:.3f} fJ against 7.200 fJ")

    # the Liberty side: both outputs' tables add up, and Q_N, which has no
    # table of the clear, adds 0
    library = liberty.parse(IDEAL_LIBERTY.replace("HOLD", "-0.2"))
    figures = dict((name, value) for name, value, _ in bench.energy(setup, library, quiet))
    check("capture energy sums both outputs", abs(figures["ideal_capture_energy_lib"] - 28.8) < 1e-9, f"{figures['ideal_capture_energy_lib']}")
    check("capture ratio", abs(figures["ideal_capture_energy_ratio"] - 0.5) < 0.01, f"{figures['ideal_capture_energy_ratio']:.4f}")
    check("clear energy from Q alone", abs(figures["ideal_clear_energy_lib"] - 7.2) < 1e-9, f"{figures['ideal_clear_energy_lib']}")
    check("clear ratio", abs(figures["ideal_clear_energy_ratio"] - 1.0) < 0.01, f"{figures['ideal_clear_energy_ratio']:.4f}")
    bare = liberty.parse(IDEAL_LIBERTY.replace("HOLD", "-0.2").replace('related_pin : "RESET_B";', 'related_pin : "SET_B";'))
    check("an event without any table fails", fails(lambda: bench.energy(setup, bare, quiet)))

    # a bracket whose ends both pass is undecided and fails
    searches, _ = bench.data_searches(setup, "hold", "D", True, fast, fast)
    for search in searches:
        search.low = search.high - 10e-12
    check("an undecided bisection fails", fails(lambda: resim.bisect(setup, "undecided", searches, quiet)))


def command_tests(folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_NETLIST", None)
    env.update(SIGNOFF_HEADER="h", SIGNOFF_DIR=folder, SIGNOFF_CORNER="typ_1p20V_25C", SIGNOFF_VDD="1.2", SIGNOFF_PROCESS="tt")
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "liberty_check.py"), "hold", "A_dfre_1"],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    check("a bench without SIGNOFF_NETLIST fails", done.returncode != 0 and "SIGNOFF_NETLIST" in done.stderr, done.stderr.strip())


def main():
    folder = tempfile.mkdtemp(prefix="liberty-check-")
    groups = (tolerance_tests, greatest_tests, pass_rule_tests, function_tests, liberty_tests, run_tests, bench_tests,
              command_tests)
    try:
        for group in groups:
            try:
                group(folder) if group.__code__.co_argcount else group()
            except (resim.BenchError, liberty.LibertyError) as e:
                check(f"{group.__name__} ran to its end", False, str(e))
    finally:
        shutil.rmtree(folder)
    print(f"liberty_check: {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
