#!/usr/bin/env bash
# Section report of one cell

set -uo pipefail

[ $# -ge 2 ] || { echo "usage: $0 CELL REPORT.md [iterflop layout options]" >&2; exit 2; }
cell=$1
report=$2
shift 2
repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$repo"
bin=${BIN:-build/target/release/iterflop}
export ITERFLOP_PYTHON=${ITERFLOP_PYTHON:-$repo/build/venv/bin/python}
out=build/sections_report
[ -x "$bin" ] || { echo "sections: no $bin; run make first" >&2; exit 1; }

# Lay the cell out once at its committed width
echo "sections: laying out $cell"
rm -rf "$out"
start=$(date +%s)
"$bin" layout "$cell" --out "$out" "$@" > "$out.log" 2>&1
status=$?
seconds=$(( $(date +%s) - start ))
[ -f "$out/layout/$cell/sections.txt" ] || { echo "sections: the run wrote no section tables" >&2; cat "$out.log" >&2; exit 1; }

# Write the report
commit=$(git rev-parse --short HEAD)
{
    echo "# Sections of $cell"
    echo
    echo "Written by \`reports/sections.sh $cell $report${*:+ $*}\` at commit $commit, which ran \`iterflop layout $cell${*:+ $*}\` once ($seconds s wall on this machine)."
    echo
    if [ $status -eq 0 ]; then
        echo "The layout routed."
    else
        echo "The layout failed with:"
        echo
        echo '```'
        tail -n 1 "$out.log"
        echo '```'
    fi
    echo
    echo "Section order, trunks and cut tables (demand and capacity at every slot and gate) as the run printed them:"
    echo
    echo '```'
    cat "$out/layout/$cell/sections.txt"
    echo '```'
    echo
    echo "Section models:"
    echo
    echo '```'
    grep -E "placement: |routed \(|items, .* nets, |is unsatisfiable|is undecided" "$out.log" | sed "s/^layout $cell: //"
    echo '```'
} > "$report"
echo "sections: wrote $report"
