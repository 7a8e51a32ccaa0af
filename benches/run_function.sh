#!/usr/bin/env bash
# Function bench runner

set -euo pipefail

usage() {
    echo "usage: $0 typ|slow [CELL [cell.cdl]]" >&2
    exit 2
}

fail() {
    echo "run_function: FAIL: $*" >&2
    exit 1
}

[ $# -ge 1 ] && [ $# -le 3 ] || usage
corner=$1
cell=${2:-A_dfre_1}

# Pick the cell's deck and pin order
case $cell in
    A_dfre_1) pins="Q CLK D DE RESET_B VDD VSS" ;;
    B_dfre_1) pins="Q Q_N CLK D DE RESET_B VDD VSS" ;;
    *)        usage ;;
esac
name=$(echo "$cell" | tr 'A-Z' 'a-z')
bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
repo=$(dirname "$bench_dir")
deck=$bench_dir/${name}_function.sp
cdl=${3:-$repo/cells/$cell/$cell.cdl}

# Pick the corner
case $corner in
    typ)  section=mos_tt; vdd=1.2;  temp=25 ;;
    slow) section=mos_ss; vdd=1.08; temp=125 ;;
    *)    usage ;;
esac

# Check tools and kit files
command -v ngspice >/dev/null || fail "ngspice not found"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
export PDK=ihp-sg13g2
kit_ngspice=$PDK_ROOT/$PDK/libs.tech/ngspice
for f in "$kit_ngspice/.spiceinit" "$kit_ngspice/models/cornerMOSlv.lib" \
         "$kit_ngspice/osdi/psp103.osdi" "$kit_ngspice/osdi/psp103_nqs.osdi" \
         "$deck" "$cdl"; do
    [ -f "$f" ] || fail "missing file $f"
done
grep -qi "^\.lib $section\$" "$kit_ngspice/models/cornerMOSlv.lib" \
    || fail "section $section not in cornerMOSlv.lib"

run_dir=$repo/build/bench/${name}_function/$(basename "$cdl" .cdl)/$corner
echo "run_function: corner $corner ($section, $vdd V, $temp C) in ${run_dir#"$repo"/}"
rm -rf "$run_dir"
mkdir -p "$run_dir"

# Take the kit's ngspice start-up file
cp "$kit_ngspice/.spiceinit" "$run_dir/.spiceinit"

# Write the corner include
cat > "$run_dir/corner.inc" <<EOF
* corner $corner
.lib cornerMOSlv.lib $section
.param vdd=$vdd
.temp $temp
EOF

# Convert the CDL to an ngspice netlist
# The kit's MOS devices are subcircuits, so each M card becomes an X call.
echo "run_function: converting ${cdl#"$repo"/}"
awk '
    BEGIN { devices = 0; subckts = 0; ends = 0; bad = 0 }
    /^[ \t]*$/ || /^\*/ { print; next }
    toupper($1) == ".SUBCKT" { subckts++; print; next }
    toupper($1) == ".ENDS" { ends++; print; next }
    /^[Mm]/ {
        if (NF < 6 || ($6 != "sg13_lv_nmos" && $6 != "sg13_lv_pmos")) {
            printf "line %d: unexpected device card: %s\n", NR, $0 > "/dev/stderr"
            bad++
            next
        }
        for (i = 7; i <= NF; i++) {
            if ($i !~ /^[wl]=[0-9.]+[un]$/) {
                printf "line %d: unexpected parameter %s\n", NR, $i > "/dev/stderr"
                bad++
            }
        }
        devices++
        print "X" $0
        next
    }
    {
        printf "line %d: not understood: %s\n", NR, $0 > "/dev/stderr"
        bad++
    }
    END {
        if (subckts != 1 || ends != 1 || devices == 0) {
            printf "expected one closed subcircuit with devices, found %d .SUBCKT, %d .ENDS, %d devices\n", subckts, ends, devices > "/dev/stderr"
            bad++
        }
        exit bad > 0
    }
' "$cdl" > "$run_dir/$name.spice" || fail "CDL conversion of $cdl"
grep -qi "^\.subckt $cell $pins *$" "$run_dir/$name.spice" \
    || fail "subcircuit $cell with pins $pins not found"
echo "run_function: $(grep -c '^X' "$run_dir/$name.spice") devices"

cp "$deck" "$run_dir/"

# Run the transient
echo "run_function: running ngspice"
status=0
(cd "$run_dir" && ngspice -b "${name}_function.sp" > ngspice.log 2>&1) || status=$?
grep -E '^(INFO|PASS|FAIL|RESULT) ' "$run_dir/ngspice.log" || true

# Judge the log
# A deck that loads badly may still reach quit 0, so errors and warnings fail the run too.
log=$run_dir/ngspice.log
[ "$status" -eq 0 ] || fail "ngspice exit status $status, log in ${log#"$repo"/}"
if grep -Eqi 'error|warning' "$log"; then
    grep -Ei 'error|warning' "$log" | head -20 >&2
    fail "errors or warnings in ${log#"$repo"/}"
fi
grep -q '^FAIL ' "$log" && fail "failed checks"
result=$(grep '^RESULT ' "$log" || true)
[ -n "$result" ] || fail "no RESULT line in ${log#"$repo"/}"
passed=$(grep -c '^PASS ' "$log")
[ "$result" = "RESULT $passed passed 0 failed" ] \
    || fail "result line '$result' does not match $passed PASS lines"
[ "$passed" -gt 0 ] || fail "no checks ran"

echo "$cell $corner: $passed passed, 0 failed"
