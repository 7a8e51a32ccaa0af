"""Solver runner"""

import argparse
import json
import sys
import time

SEED = 1

# The answer of CP-SAT depends on its worker count and, with interleaved search, on its batch
# size, so both are fixed here and never read from the machine.
WORKERS = 4
BATCH_SIZE = 4


def parameters(solver, limit):
    solver.parameters.num_workers = WORKERS
    solver.parameters.interleave_search = True
    solver.parameters.interleave_batch_size = BATCH_SIZE
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    # probing in presolve spends the whole limit on the routing models before any search
    solver.parameters.cp_model_probing_level = 0


def load(model_path):
    from ortools.sat.python import cp_model

    model = cp_model.CpModel()
    with open(model_path) as handle:
        model.proto.parse_text_format(handle.read())
    return model


def solve_once(model, assumptions, limit):
    from ortools.sat.python import cp_model

    model.clear_assumptions()
    model.add_assumptions([model.get_bool_var_from_proto_index(literal) for literal in assumptions])
    solver = cp_model.CpSolver()
    parameters(solver, limit)
    status = solver.solve(model)
    return solver, status


def shrink_core(model, core, limit):
    """Drop each assumption in turn and keep it out where the rest stays infeasible."""
    from ortools.sat.python import cp_model

    kept = list(core)
    minimal = True
    for literal in list(core):
        if literal not in kept:
            continue
        trial = [other for other in kept if other != literal]
        solver, status = solve_once(model, trial, limit)
        if status == cp_model.INFEASIBLE:
            smaller = set(solver.sufficient_assumptions_for_infeasibility())
            kept = [other for other in trial if other in smaller] if smaller else trial
        elif status not in (cp_model.FEASIBLE, cp_model.OPTIMAL):
            minimal = False
    return kept, minimal


def solve_cpsat(model_path, limit, core_limit):
    from ortools.sat.python import cp_model

    model = load(model_path)
    names = [variable.name for variable in model.proto.variables]
    assumptions = list(model.proto.assumptions)

    solver, status = solve_once(model, assumptions, limit)
    response = solver.response_proto
    answer = {
        "status": solver.status_name(status),
        "deterministic_time": response.deterministic_time,
        "objective": response.objective_value,
    }
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        answer["values"] = dict(zip(names, response.solution))
    elif status == cp_model.INFEASIBLE and assumptions:
        core = list(solver.sufficient_assumptions_for_infeasibility())
        minimal = False
        if core_limit > 0:
            core, minimal = shrink_core(model, core, core_limit)
        answer["core"] = [names[literal] for literal in core]
        answer["core_minimal"] = minimal
    return answer


def main():
    parser = argparse.ArgumentParser(description="solve one iterflop model")
    parser.add_argument("--model", required=True)
    parser.add_argument("--answer", required=True)
    parser.add_argument("--limit", type=float, required=True, help="CP-SAT deterministic time")
    parser.add_argument("--core-limit", type=float, default=0.0, help="deterministic time of each core shrinking solve")
    arguments = parser.parse_args()

    start = time.process_time()
    answer = solve_cpsat(arguments.model, arguments.limit, arguments.core_limit)
    answer["cpu_seconds"] = time.process_time() - start

    with open(arguments.answer, "w") as handle:
        json.dump(answer, handle)
    print(f"solve.py: {arguments.model}: {answer['status']}", file=sys.stderr)


if __name__ == "__main__":
    main()
