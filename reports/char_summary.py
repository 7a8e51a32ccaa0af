#!/usr/bin/env python3
"""Characterisation summary table from Liberty files written by iterflop."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from liberty import LibertyError, children, parse, table  # noqa: E402

SLEW = 1  # index of 0.0966 ns
LOAD = 1  # index of 0.0234 pF


def timing(cell, pin, related, kind):
    for p in children(cell, "pin"):
        if p[1][0] != pin:
            continue
        for t in children(p, "timing"):
            if t[2].get("related_pin") == related and t[2].get("timing_type") == kind:
                return t
    return None


def constraint(cell, pin, kind):
    """Greater of rise and fall at the smallest slews, in ps."""
    t = timing(cell, pin, "CLK", kind)
    if t is None:
        return None
    values = [table(g)[0][0] for g in t[3] if g[0] in ("rise_constraint", "fall_constraint")]
    return max(values) * 1000


def summary(cell):
    attrs = {p[1][0]: p for p in children(cell, "pin")}
    row = {"area": float(cell[2]["area"])}
    clock_arc = timing(cell, "Q", "CLK", "rising_edge")
    if clock_arc is not None:
        for g in clock_arc[3]:
            if g[0] in ("cell_rise", "cell_fall"):
                row[g[0]] = table(g)[SLEW][LOAD] * 1000
        for name in ("D", "DE"):
            row[f"setup {name}"] = constraint(cell, name, "setup_rising")
            row[f"hold {name}"] = constraint(cell, name, "hold_rising")
        clk = attrs["CLK"]
        row["CLK cap"] = float(clk[2]["capacitance"]) * 1000
        power = children(clk, "internal_power")
        row["clock energy"] = sum(table(g)[0][0] for g in power[0][3]) * 1000 if power else None
        for p in children(attrs["Q"], "internal_power"):
            if p[2].get("related_pin") == "CLK":
                row["toggle energy"] = sum(table(g)[0][0] for g in p[3]) * 1000
    else:
        delays = []
        for p in children(cell, "pin"):
            for t in children(p, "timing"):
                delays += [table(g)[SLEW][LOAD] * 1000 for g in t[3] if g[0] in ("cell_rise", "cell_fall")]
        row["worst delay"] = max(delays)
    row["leakage"] = float(cell[2]["cell_leakage_power"])
    return row


def fmt(value):
    return "" if value is None else f"{value:.1f}"


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: char_summary.py LABEL=FILE ...")
    columns = ["area", "cell_rise", "cell_fall", "setup D", "hold D", "setup DE", "hold DE", "CLK cap",
               "clock energy", "toggle energy", "worst delay", "leakage"]
    units = ["um2", "ps", "ps", "ps", "ps", "ps", "ps", "fF", "fJ", "fJ", "ps", "pW"]
    print("| Cell | Netlist | Corner | " + " | ".join(f"{c} ({u})" for c, u in zip(columns, units)) + " |")
    print("|" + "---|" * (len(columns) + 3))
    for arg in sys.argv[1:]:
        label, path = arg.split("=", 1)
        with open(path) as f:
            try:
                library = parse(f.read())
            except LibertyError as e:
                raise SystemExit(f"char_summary: {path}: {e}")
        found = re.search(r"(typ|slow|fast)_\d+p\d+V_m?\d+C", library[1][0])
        if not found:
            raise SystemExit(f"char_summary: no corner in the library name {library[1][0]}")
        corner = found.group(0)
        for cell in children(library, "cell"):
            row = summary(cell)
            print(f"| {cell[1][0]} | {label} | {corner} | " + " | ".join(fmt(row.get(c)) for c in columns) + " |")


if __name__ == "__main__":
    main()
