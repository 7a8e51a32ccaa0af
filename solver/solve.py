"""Solver runner"""

import argparse
import json
import sys
import time

SEED = 1

# The answer of CP-SAT depends on its worker count, so it is fixed here and never read from the
# machine. Every solve runs one worker: CP-SAT 9.15's interleaved search with four workers gave
# different answers for one model from run to run (mux2_t's whole-cell window found a route at
# 12.5 deterministic s in one run and none within 33.8 in the next), and one worker repeats.
WORKERS = 1

# Routing and core solves build no linear relaxation. On A_dfre_1's whole routing model at 32 sites
# the LP subsolvers spent 60 deterministic seconds in root LPs after 10 conflicts, and without them
# the same solve searched 212,022 conflicts. The list keeps them out should the worker count rise.
LP_SUBSOLVERS = [
    "default_lp",
    "max_lp",
    "max_lp_sym",
    "reduced_costs",
    "pseudo_costs",
    "lb_tree_search",
    "objective_lb_search",
    "probing",
    "probing_max_lp",
]


def parameters(solver, limit, kind):
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    # probing in presolve spends the whole limit on the routing models before any search
    solver.parameters.cp_model_probing_level = 0
    if kind != "place":
        solver.parameters.linearization_level = 0
    solver.parameters.num_workers = WORKERS
    solver.parameters.interleave_search = False
    if kind == "route":
        solver.parameters.ignore_subsolvers.extend(LP_SUBSOLVERS)


def load(model_path):
    from ortools.sat.python import cp_model

    model = cp_model.CpModel()
    with open(model_path) as handle:
        model.proto.parse_text_format(handle.read())
    return model


class FirstSolution:
    """Deterministic and wall time of the first solution."""

    def __init__(self):
        from ortools.sat.python import cp_model

        class Callback(cp_model.CpSolverSolutionCallback):
            def __init__(inner):
                super().__init__()
                inner.first = None

            def on_solution_callback(inner):
                if inner.first is None:
                    inner.first = (inner.deterministic_time, inner.wall_time)

        self.callback = Callback()

    @property
    def first(self):
        return self.callback.first


def solve_cpsat(model_path, limit, kind):
    from ortools.sat.python import cp_model

    model = load(model_path)
    names = [variable.name for variable in model.proto.variables]
    assumptions = list(model.proto.assumptions)
    if kind == "core":
        model.clear_objective()
    elif assumptions:
        raise SystemExit(f"solve.py: {model_path} holds assumptions, which only a core solve takes")

    solver = cp_model.CpSolver()
    parameters(solver, limit, kind)
    first = FirstSolution()
    status = solver.solve(model, first.callback)
    response = solver.response_proto
    answer = {
        "status": solver.status_name(status),
        "deterministic_time": response.deterministic_time,
        "objective": response.objective_value,
        "conflicts": response.num_conflicts,
        "branches": response.num_branches,
    }
    if first.first is not None:
        answer["first_solution_deterministic_time"] = first.first[0]
        answer["first_solution_wall_time"] = first.first[1]
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        answer["values"] = dict(zip(names, response.solution))
    elif status == cp_model.INFEASIBLE and assumptions:
        answer["core"] = [names[literal] for literal in solver.sufficient_assumptions_for_infeasibility()]
    return answer


def main():
    parser = argparse.ArgumentParser(description="solve one iterflop model")
    parser.add_argument("--model", required=True)
    parser.add_argument("--answer", required=True)
    parser.add_argument("--limit", type=float, required=True, help="CP-SAT deterministic time")
    parser.add_argument("--kind", choices=["place", "route", "core"], default="place", help="the parameters of the solve")
    arguments = parser.parse_args()

    start = time.process_time()
    answer = solve_cpsat(arguments.model, arguments.limit, arguments.kind)
    answer["cpu_seconds"] = time.process_time() - start

    with open(arguments.answer, "w") as handle:
        json.dump(answer, handle)
    print(f"solve.py: {arguments.model}: {answer['status']}", file=sys.stderr)


if __name__ == "__main__":
    main()
