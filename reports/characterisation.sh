#!/usr/bin/env bash
# Characterisation report

set -euo pipefail

[ $# -eq 1 ] || { echo "usage: $0 OUT.md" >&2; exit 2; }
out=$1
cd "$(dirname "$0")/.."

bin=build/target/release/iterflop
kit_cdl=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
corners="typ_1p20V_25C slow_1p08V_125C"
# A_dfre_1 is laid out in 38 sites of 0.48 um on 3.78 um rows
a_area=68.9472

# Build the reference libraries from the extracted kit cells and test cells
echo "characterisation: reference libraries"
make --no-print-directory characterise characterise-cases

# Characterise the schematics
for corner in $corners; do
    echo "characterisation: schematics at $corner"
    $bin char A_dfre_1 "$corner" --netlist cells/A_dfre_1/A_dfre_1.cdl --area "$a_area" --out build/prelayout
    for cell in sg13g2_dfrbpq_1 sg13g2_mux2_1; do
        $bin char "$cell" "$corner" --netlist "$kit_cdl" --out build/prelayout
    done
    $bin liberty "$corner" --name "schematic_$corner" --out "build/prelayout/schematic_$corner.lib" \
        "build/prelayout/$corner/A_dfre_1.lib" "build/prelayout/$corner/sg13g2_dfrbpq_1.lib" \
        "build/prelayout/$corner/sg13g2_mux2_1.lib"
done

# Write the report
echo "characterisation: writing $out"
commit=$(git rev-parse --short HEAD)
{
    echo "# Characterisation of A_dfre_1 and the kit's reference cells"
    echo
    echo "Written by \`reports/characterisation.sh $out\` at commit $commit."
    echo
    echo "Every figure comes from \`iterflop char\` at the corner named in the row. The extracted rows simulate the netlists of \`signoff extract\`, from the kit's layouts and from the generated layouts of A_dfre_1 and of the test cells mux2_t and nand2_t. The schematic rows simulate the CDL netlists without parasitics: cells/A_dfre_1/A_dfre_1.cdl and the kit's sg13g2_stdcell.cdl. A_dfre_1's schematic rows carry the area of its 38-site layout."
    echo
    echo "Delays are at an input slew of 0.0966 ns and a load of 23.4 fF. Setup and hold are the greater of the rising and falling constraint at the smallest slews (18.6 ps). Clock energy is the rise plus fall energy of CLK while Q holds, and toggle energy the internal energy of the two clock edges that move Q up and down, both at 18.6 ps. sg13g2_mux2_1 gives its worst delay from any input."
    echo
    python3 reports/char_summary.py \
        "extracted=build/lib/iterflop_typ_1p20V_25C.lib" \
        "extracted=build/lib/iterflop_slow_1p08V_125C.lib" \
        "extracted=build/lib/reference_typ_1p20V_25C.lib" \
        "extracted=build/lib/reference_slow_1p08V_125C.lib" \
        "extracted=build/cases/lib/cases_typ_1p20V_25C.lib" \
        "extracted=build/cases/lib/cases_slow_1p08V_125C.lib" \
        "schematic=build/prelayout/schematic_typ_1p20V_25C.lib" \
        "schematic=build/prelayout/schematic_slow_1p08V_125C.lib"
} > "$out"
echo "characterisation: done"
