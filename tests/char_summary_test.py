#!/usr/bin/env python3
"""Tests of the characterisation summary."""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "reports", "char_summary.py")

FLOP = """library (test_typ_1p20V_25C) {
  cell (f) {
    area : 10;
    cell_leakage_power : 100;
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power (p) { index_1 ("0.0186, 0.0966"); values ("0.010, 0.011"); }
        fall_power (p) { index_1 ("0.0186, 0.0966"); values ("0.005, 0.006"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (c) { values ("RISE, 0.9", "0.9, 0.9"); }
        fall_constraint (c) { values ("FALL, 0.9", "0.9, 0.9"); }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d) { values ("0.1, 0.2", "0.3, 0.25"); }
        cell_fall (d) { values ("0.1, 0.2", "0.3, 0.15"); }
      }
    }
  }
}
"""


def run(text):
    with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as f:
        f.write(text)
    result = subprocess.run([sys.executable, SCRIPT, f"test={f.name}"], capture_output=True, text=True)
    os.unlink(f.name)
    return result


def row(result):
    lines = [l for l in result.stdout.splitlines() if l.startswith("| f |")]
    assert len(lines) == 1, result.stdout + result.stderr
    return [c.strip() for c in lines[0].strip("|").split("|")]


failed = 0


def check(name, condition):
    global failed
    print(("PASS " if condition else "FAIL ") + name)
    failed += 0 if condition else 1


# setup takes the greater of rise and fall, whichever comes first
for rise, fall in (("0.1", "0.2"), ("0.2", "0.1")):
    cells = row(run(FLOP.replace("RISE", rise).replace("FALL", fall)))
    check(f"setup of rise {rise} and fall {fall} is 200 ps", cells[6] == "200.0")

# delays at slew index 1 and load index 1, clock energy at the first slew
cells = row(run(FLOP.replace("RISE", "0.1").replace("FALL", "0.2")))
check("clock-to-Q rise at the second slew and load", cells[4] == "250.0")
check("clock energy is rise plus fall", cells[11] == "15.0")
check("CLK capacitance in fF", cells[10] == "2.0")

# a garbled file and a missing file fail
check("unbalanced braces fail", run(FLOP.replace("RISE", "0.1").replace("FALL", "0.2") + "}").returncode != 0)
check("a library without a corner in its name fails", run(FLOP.replace("test_typ_1p20V_25C", "test").replace("RISE", "0.1").replace("FALL", "0.2")).returncode != 0)
missing = subprocess.run([sys.executable, SCRIPT, "test=/nonexistent.lib"], capture_output=True)
check("a missing file fails", missing.returncode != 0)

print(f"char_summary: {failed} failed")
sys.exit(1 if failed else 0)
