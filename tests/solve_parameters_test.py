#!/usr/bin/env python3
"""Solver runner parameters test"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "solver"))

import solve  # noqa: E402
from ortools.sat.python import cp_model  # noqa: E402

passed = failed = 0


def check(name, condition):
    global passed, failed
    print(f"solve parameters: {name}: {'ok' if condition else 'FAILED'}")
    if condition:
        passed += 1
    else:
        failed += 1


def parameters(kind):
    solver = cp_model.CpSolver()
    solve.parameters(solver, 10.0, kind)
    return solver.parameters


# routing solves run no linear relaxation, on one worker
route = parameters("route")
check("route solves run one worker without interleaving", route.num_workers == 1 and not route.interleave_search)
check("route solves ignore every LP subsolver", set(solve.LP_SUBSOLVERS) <= set(route.ignore_subsolvers))
check("route solves build no linear relaxation", route.linearization_level == 0)

# the core solve runs on one worker without interleaving or a relaxation
core = parameters("core")
check("core solves run one worker", core.num_workers == 1 and not core.interleave_search)
check("core solves build no linear relaxation", core.linearization_level == 0)

# placements keep CP-SAT's linear relaxation, on the same one worker
place = parameters("place")
check("placements keep the linear relaxation on one worker", place.num_workers == 1 and place.linearization_level == 1)

# a routing model that still holds assumptions is refused
model = cp_model.CpModel()
literal = model.new_bool_var("net__a")
model.add_assumptions([literal])
path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"solve_parameters_{os.getpid()}.pbtxt")
with open(path, "w") as handle:
    handle.write(str(model.proto))
try:
    solve.solve_cpsat(path, 1.0, "route")
    check("a route model with assumptions is refused", False)
except SystemExit as error:
    check("a route model with assumptions is refused", "assumptions" in str(error))
finally:
    os.remove(path)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
