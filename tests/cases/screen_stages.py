#!/usr/bin/env python3
# Stage placement screen of A_dfre_1
#
# Usage: tests/cases/screen_stages.py BIN OUT CORES COUNT KEEP
#
# Lays out COUNT stage placements of A_dfre_1, drawn with seed 7 from the stage orders and column counts below, one
# layout a core of CORES (for example 0,1,2,3), each in its own folder under OUT. A layout whose negotiated route
# breaks more than KEEP constraints is stopped, because the repair windows rarely mend more than a few; the rest run
# to the end. OUT/results.txt gets one line a placement. A layout whose joined stages need more columns than its
# width holds is tried again at the width that holds them. Run it from the project's root with ITERFLOP_PYTHON set,
# as make sets it.

import json
import os
import random
import re
import signal
import subprocess
import sys
import time

STAGES = {
    "enable": ["MN17", "MP17", "MN18", "MP18", "MN3", "MP3", "MN4", "MP4", "MN5", "MP5"],
    "master_gate": ["MN6", "MP6"],
    "master": ["MP9", "MP10", "MN10", "MN9", "MN7", "MN8", "MP7", "MP8"],
    "slave_gate": ["MN11", "MP11"],
    "slave": ["MP13", "MP14", "MP15", "MN15", "MN13", "MN14"],
    "output": ["MN12", "MP12", "MN16", "MP16"],
    "clock": ["MN1", "MP1", "MN2", "MP2"],
}

# dff_t's stage order, with the enable stage at either end
FLOP = ["slave", "output flipped", "slave_gate", "master", "master_gate", "clock"]
ORDERS = [
    ["enable"] + FLOP,
    FLOP + ["enable"],
    ["enable flipped"] + FLOP,
    FLOP + ["enable flipped"],
]
COLUMNS = {"enable": [6, 7, 8], "master_gate": [2], "master": [8, 9, 10], "slave_gate": [3], "slave": [5, 6], "output": [2, 3], "clock": [3, 4]}

# first width to try, from 0.48 um sites, 0.52 um columns and 0.18 um margins (the frame's columns are 0.51 um, and a
# width too narrow for the joined stages is tried again at the width that they need)
SITE, PITCH, MARGIN = 480, 520, 180


def columns_for_sites(sites):
    return (SITE * sites - 2 * MARGIN) // PITCH


def sites_for_columns(columns):
    return next(sites for sites in range(1, 200) if columns_for_sites(sites) >= columns)


def placements():
    names = list(COLUMNS)
    found = [[]]
    for name in names:
        found = [chosen + [count] for chosen in found for count in COLUMNS[name]]
    drawn = [(order, dict(zip(names, counts))) for order in ORDERS for counts in found]
    random.Random(7).shuffle(drawn)
    return drawn


def source(order, columns, sites):
    lines = [
        "# A_dfre_1 layout source",
        'cell = "A_dfre_1"',
        f"sites = {sites}",
        'pins = ["DE", "D", "CLK", "RESET_B", "Q"]',
        "placement_limit = 20.0",
        "routing_limit = 60.0",
        "column_weight = 50",
        "",
        "stage_order = [" + ", ".join(f'"{name}"' for name in order) + "]",
        "",
    ]
    for name, devices in STAGES.items():
        lines += ["[[stage]]", f'name = "{name}"', f"columns = {columns[name]}", "devices = [" + ", ".join(f'"{device}"' for device in devices) + "]", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: tests/cases/screen_stages.py BIN OUT CORES COUNT KEEP")
    binary, out, cores, count, keep = sys.argv[1], sys.argv[2], [int(core) for core in sys.argv[3].split(",")], int(sys.argv[4]), int(sys.argv[5])
    os.makedirs(out, exist_ok=True)
    results = open(os.path.join(out, "results.txt"), "a")
    queue = [(index, placement, None) for index, placement in enumerate(placements()[:count])]
    free = list(cores)
    running = {}
    while queue or running:
        # start a layout on each free core
        while queue and free:
            index, (order, columns), given = queue.pop(0)
            sites = given or sites_for_columns(sum(columns.values()) + 1)
            folder = os.path.join(out, f"c{index:03d}")
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, "source.toml"), "w") as file:
                file.write(source(order, columns, sites))
            core = free.pop(0)
            log = open(os.path.join(folder, "out.txt"), "w")
            command = ["taskset", "-c", str(core), binary, "layout", "A_dfre_1", "--source", os.path.join(folder, "source.toml"), "--out", folder]
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            running[index] = (process, core, folder, sites, order, columns)
            print(f"screen: placement {index} at {sites} sites on core {core}", flush=True)
        time.sleep(2)

        # stop a layout whose negotiated route breaks too much, and record each that ends
        for index in list(running):
            process, core, folder, sites, order, columns = running[index]
            with open(os.path.join(folder, "out.txt")) as file:
                text = file.read()
            step = re.search(r"step 1, negotiated route .*?: (\d+) broken constraints", text)
            verdict = None
            if process.poll() is not None:
                last = (text.strip().splitlines() or ["no output"])[-1]
                verdict = "routed" if process.returncode == 0 else "failed: " + last[-160:]
            elif step and int(step.group(1)) > keep:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                verdict = "stopped"
            if verdict is None:
                continue
            del running[index]
            free.append(core)
            wider = re.search(r"the joined stages need (\d+) columns", text)
            if verdict.startswith("failed") and wider:
                queue.insert(0, (index, (order, columns), sites_for_columns(int(wider.group(1)))))
                continue
            broken = step.group(1) if step else "-"
            results.write(f"c{index:03d} sites {sites} broken {broken} {verdict} | {', '.join(order)} | {json.dumps(columns)}\n")
            results.flush()
            print(f"screen: placement {index} at {sites} sites: {verdict}", flush=True)


if __name__ == "__main__":
    main()
