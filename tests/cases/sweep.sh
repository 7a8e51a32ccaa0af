#!/usr/bin/env bash
# Test cell width sweep

set -euo pipefail

# --table rewrites the table from the runs already in build/sweep
table_only=no
if [ "${1:-}" = --table ]; then
    table_only=yes
    shift
fi
[ $# -eq 1 ] || { echo "usage: $0 [--table] REPORT.md" >&2; exit 2; }
report=$1
cases_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo=$(cd "$cases_dir/../.." && pwd)
cd "$repo"
bin=${BIN:-build/target/release/iterflop}
export ITERFLOP_PYTHON=${ITERFLOP_PYTHON:-$repo/build/venv/bin/python}
out=build/sweep
# every solve runs one worker, so one layout a core
jobs=$(nproc)

# Check tools and inputs
[ -x "$bin" ] || { echo "sweep: no $bin; run make first" >&2; exit 1; }
[ -x "$ITERFLOP_PYTHON" ] || { echo "sweep: no $ITERFLOP_PYTHON; run make first" >&2; exit 1; }

value() {
    awk -F' = ' -v key="$2" '$1 == key { gsub(/"/, "", $2); print $2 }' "$1"
}

# List the runs: every width from the committed one to four sites more, the
# committed width with slot and gate stops alone where a cell asks for finer
# stops, and with finer stops where a cell of twelve or more transistors does not
runs=()
for source in tests/cases/*/layout.toml; do
    cell=$(basename "$(dirname "$source")")
    [ "$cell" = pins_t ] && continue
    sites=$(value "$source" sites)
    for extra in 0 1 2 3 4; do
        runs+=("$cell $((sites + extra)) committed")
    done
    if [ "$(value "$source" metal1_stops)" = 3 ]; then
        runs+=("$cell $sites coarse")
    elif [ "$(grep -c '^M' "tests/cases/$cell/$cell.cdl")" -ge 12 ]; then
        runs+=("$cell $sites fine")
    fi
done

# Lay out each run in its own folder
run_one() {
    local cell=$1 sites=$2 kind=$3
    local folder=$out/${cell}_${sites}_$kind
    mkdir -p "$folder"
    local source=tests/cases/$cell/layout.toml
    if [ "$kind" = coarse ]; then
        sed 's/^metal1_stops = .*/metal1_stops = 1/' "$source" > "$folder/layout.toml"
        source=$folder/layout.toml
    elif [ "$kind" = fine ]; then
        sed 's/^column_weight = \(.*\)/column_weight = \1\nmetal1_stops = 3/' "$source" > "$folder/layout.toml"
        source=$folder/layout.toml
    fi
    local start=$(date +%s)
    if "$bin" layout "$cell" --library tests/cases --source "$source" --sites "$sites" --out "$folder" > "$folder/run.log" 2>&1; then
        echo routed > "$folder/status"
    else
        tail -n 1 "$folder/run.log" > "$folder/status"
    fi
    echo $(( $(date +%s) - start )) > "$folder/wall"
    echo "sweep: $cell at $sites sites ($kind stops): $(cut -c1-100 "$folder/status") in $(cat "$folder/wall") s"
}
export -f run_one
export bin out
if [ "$table_only" = no ]; then
    rm -rf "$out"
    mkdir -p "$out"
    printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -L 1 bash -c 'run_one "$@"' _
fi
for run in "${runs[@]}"; do
    set -- $run
    [ -f "$out/${1}_${2}_$3/status" ] || { echo "sweep: no run of $1 at $2 sites ($3 stops) in $out" >&2; exit 1; }
done

# Write the table
commit=$(git rev-parse --short HEAD)
mkdir -p "$(dirname "$report")"
{
    echo "# Test cell routing"
    echo
    echo "Written by tests/cases/sweep.sh at commit $commit on $(nproc) cores with $jobs layouts at once; rebuild with: tests/cases/sweep.sh $report"
    echo
    echo "Each test cell was laid out at its committed width and at every width up to four sites more. A cell with finer Metal1 stops was also laid out at its committed width with stops at slots and gates alone, and a cell of twelve or more transistors without them was also laid out with them. Times are the solver's deterministic time, its CPU time over all workers, and the wall time of the whole layout while $jobs layouts ran at once."
    echo
    echo "| Cell | Transistors | Sites | Stops | Result | Metal2 (um) | Vias | Channel poly (um) | Items | Variables | Constraints | Deterministic (s) | CPU (s) | Wall (s) |"
    echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    for run in "${runs[@]}"; do
        set -- $run
        folder=$out/${1}_${2}_$3
        devices=$(grep -c '^M' "tests/cases/$1/$1.cdl")
        case $3 in
            coarse) stops=1 ;;
            fine) stops=3 ;;
            *) stops=$(value "tests/cases/$1/layout.toml" metal1_stops) ;;
        esac
        stops=${stops:-1}
        wall=$(cat "$folder/wall")
        if [ "$(cat "$folder/status")" = routed ]; then
            r=$folder/layout/$1/report.txt
            [ -f "$r" ] || { echo "sweep: $folder says routed and has no report" >&2; exit 1; }
            field() { awk -v key="$1" '$1 == key { print $2 }' "$r"; }
            metal2=$(awk -v nm="$(field metal2_nm)" 'BEGIN { printf "%.2f", nm / 1000 }')
            channel=$(awk -v nm="$(field channel_poly_nm)" 'BEGIN { printf "%.2f", nm / 1000 }')
            result=$([ "$(field routing_optimal)" = true ] && echo "routed, optimal" || echo "routed, feasible at the limit")
            echo "| $1 | $devices | $2 | $stops | $result | $metal2 | $(field vias) | $channel | $(field routing_items) | $(field routing_variables) | $(field routing_constraints) | $(field routing_deterministic_time) | $(field routing_cpu_seconds) | $wall |"
        else
            reason=$(sed 's/^iterflop: layout [^:]*: //; s/|/,/g' "$folder/status")
            size=$(sed -n 's/.*: \([0-9]*\) items, [0-9]* nets, \([0-9]*\) variables, \([0-9]*\) constraints$/\1 | \2 | \3/p' "$folder/run.log" | tail -n 1)
            echo "| $1 | $devices | $2 | $stops | failed: $reason | | | | ${size:- | | } | | | $wall |"
        fi
    done
} > "$report"
echo "sweep: wrote $report"
