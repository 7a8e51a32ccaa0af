# Characterisation of A_dfre_1 and the kit's reference cells

Written by `reports/characterisation.sh reports/characterisation.md` at commit fa389e7.

Every figure comes from `iterflop char` at the corner named in the row. The extracted rows simulate the netlists of `signoff extract`, from the kit's layouts and from the generated layouts of A_dfre_1 and of the test cells mux2_t and nand2_t. The schematic rows simulate the CDL netlists without parasitics: cells/A_dfre_1/A_dfre_1.cdl and the kit's sg13g2_stdcell.cdl. A_dfre_1's schematic rows carry the area of its 38-site layout.

Delays are at an input slew of 0.0966 ns and a load of 23.4 fF. Setup and hold are the greater of the rising and falling constraint at the smallest slews (18.6 ps). Clock energy is the rise plus fall energy of CLK while Q holds, and toggle energy the internal energy of the two clock edges that move Q up and down, both at 18.6 ps. sg13g2_mux2_1 gives its worst delay from any input.

| Cell | Netlist | Corner | area (um2) | cell_rise (ps) | cell_fall (ps) | setup D (ps) | hold D (ps) | setup DE (ps) | hold DE (ps) | CLK cap (fF) | clock energy (fJ) | toggle energy (fJ) | worst delay (ps) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A_dfre_1 | extracted | typ_1p20V_25C | 68.9 | 398.7 | 339.5 | 213.7 | -123.7 | 168.7 | -107.4 | 2.5 | 32.2 | 54.3 |  | 410.1 |
| B_dfre_1 | extracted | typ_1p20V_25C | 101.6 | 425.6 | 317.6 | 292.5 | -185.0 | 332.6 | -205.0 | 5.2 | 49.4 | 88.6 |  | 859.4 |
| A_dfre_1 | extracted | slow_1p08V_125C | 68.9 | 627.6 | 530.2 | 356.6 | -205.9 | 280.0 | -186.1 | 2.4 | 26.0 | 44.1 |  | 2050.5 |
| B_dfre_1 | extracted | slow_1p08V_125C | 101.6 | 662.0 | 493.2 | 482.7 | -302.3 | 544.5 | -334.4 | 5.0 | 39.9 | 71.6 |  | 3680.1 |
| sg13g2_dfrbpq_1 | extracted | typ_1p20V_25C | 49.0 | 232.0 | 232.7 | 118.6 | -86.1 |  |  | 3.3 | 22.0 | 46.1 |  | 456.7 |
| sg13g2_mux2_1 | extracted | typ_1p20V_25C | 18.1 |  |  |  |  |  |  |  |  |  | 237.3 | 224.5 |
| sg13g2_dfrbpq_1 | extracted | slow_1p08V_125C | 49.0 | 348.8 | 357.1 | 193.5 | -141.6 |  |  | 3.2 | 17.8 | 37.4 |  | 2348.9 |
| sg13g2_mux2_1 | extracted | slow_1p08V_125C | 18.1 |  |  |  |  |  |  |  |  |  | 362.4 | 1044.0 |
| mux2_t | extracted | typ_1p20V_25C | 21.8 |  |  |  |  |  |  |  |  |  | 256.8 | 160.9 |
| nand2_t | extracted | typ_1p20V_25C | 7.3 |  |  |  |  |  |  |  |  |  | 151.5 | 73.7 |
| mux2_t | extracted | slow_1p08V_125C | 21.8 |  |  |  |  |  |  |  |  |  | 394.9 | 829.1 |
| nand2_t | extracted | slow_1p08V_125C | 7.3 |  |  |  |  |  |  |  |  |  | 229.6 | 311.8 |
| A_dfre_1 | schematic | typ_1p20V_25C | 68.9 | 304.8 | 283.2 | 147.4 | -92.4 | 113.6 | -63.6 | 2.8 | 15.2 | 28.4 |  | 425.5 |
| sg13g2_dfrbpq_1 | schematic | typ_1p20V_25C | 49.0 | 244.9 | 229.4 | 94.9 | -57.4 |  |  | 3.7 | 19.7 | 42.8 |  | 474.0 |
| sg13g2_mux2_1 | schematic | typ_1p20V_25C | 18.1 |  |  |  |  |  |  |  |  |  | 232.3 | 234.2 |
| A_dfre_1 | schematic | slow_1p08V_125C | 68.9 | 468.7 | 433.6 | 245.4 | -151.5 | 186.1 | -107.0 | 2.7 | 12.1 | 22.7 |  | 2055.8 |
| sg13g2_dfrbpq_1 | schematic | slow_1p08V_125C | 49.0 | 365.6 | 347.6 | 158.9 | -89.7 |  |  | 3.5 | 15.7 | 34.3 |  | 2354.9 |
| sg13g2_mux2_1 | schematic | slow_1p08V_125C | 18.1 |  |  |  |  |  |  |  |  |  | 351.8 | 1047.3 |
