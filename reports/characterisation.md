# Characterisation of A_dfre_1 and the kit's reference cells

Written by `reports/characterisation.sh reports/characterisation.md` at commit 4fc8fa1.

Every figure comes from `iterflop char` at the corner named in the row. The extracted rows simulate the netlists of `signoff extract`, from the kit's layouts and from the generated layouts of the test cells mux2_t and nand2_t. The schematic rows simulate the CDL netlists without parasitics: cells/A_dfre_1/A_dfre_1.cdl and the kit's sg13g2_stdcell.cdl. A_dfre_1 has no layout yet, so it has no extracted row. Its area is that of its 27-site layout source.

Delays are at an input slew of 0.0966 ns and a load of 23.4 fF. Setup and hold are the greater of the rising and falling constraint at the smallest slews (18.6 ps). Clock energy is the rise plus fall energy of CLK while Q holds, and toggle energy the internal energy of the two clock edges that move Q up and down, both at 18.6 ps. sg13g2_mux2_1 gives its worst delay from any input.

| Cell | Netlist | Corner | area (um2) | cell_rise (ps) | cell_fall (ps) | setup D (ps) | hold D (ps) | setup DE (ps) | hold DE (ps) | CLK cap (fF) | clock energy (fJ) | toggle energy (fJ) | worst delay (ps) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbpq_1 | extracted | typ_1p20V_25C | 49.0 | 232.0 | 232.7 | 117.4 | -86.1 |  |  | 3.3 | 22.6 | 46.1 |  | 456.7 |
| sg13g2_mux2_1 | extracted | typ_1p20V_25C | 18.1 |  |  |  |  |  |  |  |  |  | 237.3 | 224.5 |
| sg13g2_dfrbpq_1 | extracted | slow_1p08V_125C | 49.0 | 348.8 | 357.1 | 191.0 | -141.6 |  |  | 3.2 | 18.3 | 37.4 |  | 2348.9 |
| sg13g2_mux2_1 | extracted | slow_1p08V_125C | 18.1 |  |  |  |  |  |  |  |  |  | 362.4 | 1044.0 |
| mux2_t | extracted | typ_1p20V_25C | 20.0 |  |  |  |  |  |  |  |  |  | 253.8 | 160.9 |
| nand2_t | extracted | typ_1p20V_25C | 7.3 |  |  |  |  |  |  |  |  |  | 151.5 | 73.7 |
| mux2_t | extracted | slow_1p08V_125C | 20.0 |  |  |  |  |  |  |  |  |  | 390.2 | 829.1 |
| nand2_t | extracted | slow_1p08V_125C | 7.3 |  |  |  |  |  |  |  |  |  | 229.6 | 311.8 |
| A_dfre_1 | schematic | typ_1p20V_25C | 49.0 | 304.8 | 283.4 | 66.1 | -21.1 | 84.9 | -48.6 | 2.8 | 15.4 | 28.3 |  | 332.0 |
| sg13g2_dfrbpq_1 | schematic | typ_1p20V_25C | 49.0 | 244.8 | 229.4 | 94.9 | -56.1 |  |  | 3.7 | 19.9 | 42.8 |  | 474.0 |
| sg13g2_mux2_1 | schematic | typ_1p20V_25C | 18.1 |  |  |  |  |  |  |  |  |  | 232.3 | 234.2 |
| A_dfre_1 | schematic | slow_1p08V_125C | 49.0 | 468.5 | 433.9 | 111.9 | -40.3 | 139.1 | -82.3 | 2.7 | 12.3 | 22.6 |  | 1586.2 |
| sg13g2_dfrbpq_1 | schematic | slow_1p08V_125C | 49.0 | 365.6 | 347.6 | 156.4 | -89.7 |  |  | 3.6 | 15.9 | 34.3 |  | 2354.9 |
| sg13g2_mux2_1 | schematic | slow_1p08V_125C | 18.1 |  |  |  |  |  |  |  |  |  | 351.8 | 1047.3 |
