# Time step of constraint searches

The constraint decks below are those that `iterflop char` wrote at 3fef739 (build/char/run/CORNER/CELL/TABLE/deck.sp, on the `signoff extract` netlists of that commit, with A_dfre_1 at 32 transistors), run again with ngspice 45 and one thread after one change to every `tran` line or to the `.option` line. The kit schematic row is the same table written by `iterflop char sg13g2_dfrbpq_1 typ_1p20V_25C --netlist` on the kit's SPICE netlist. Each figure is the table point, the greater of the side states as the Liberty takes it, in ps. The point order is (data slew, clock slew) = (18.6 ps, 18.6 ps), (2.5074 ns, 18.6 ps), (2.5074 ns, 2.5074 ns) and (18.6 ps, 2.5074 ns).

| Cell and table | Corner | 50 ps step, default trtol | 2 ps step, default trtol | 50 ps step, trtol=0.1 | Largest move from 2 ps with trtol=0.1 |
|---|---|---|---|---|---|
| A_dfre_1 hold of D rising | typ | -49.8, -371.8, -207.5, 267.7 | -48.6, -370.6, -182.9, 270.1 | -48.6, -369.5, -184.1, 269.0 | 1.1 |
| A_dfre_1 hold of D rising | slow | -87.2, -647.7, -324.0, 369.4 | -87.2, -650.2, -309.5, 371.8 | -87.2, -647.7, -311.9, 371.8 | 2.4 |
| A_dfre_1 hold of D falling | slow | -99.6, -657.7, -592.5, 100.9 | -102.1, -657.7, -585.3, 96.1 | -102.1, -655.3, -587.7, 96.1 | 2.4 |
| B_dfre_1 recovery of RESET_B | typ | 163.7, 507.9, 408.0, 105.9 | 162.4, 511.1, 404.5, 104.7 | 162.4, 511.1, 404.5, 104.7 | 0.0 |
| B_dfre_1 hold of D rising | typ | -288.8, -710.7, -607.5, -186.6 | -287.5, -711.7, -607.3, -185.4 | -287.5, -711.7, -607.3, -185.4 | 0.0 |
| sg13g2_dfrbpq_1 hold of D rising | slow | -146.6, -707.1, -528.3, 44.3 | -146.6, -707.1, -525.9, 39.5 | -146.6, -707.1, -525.9, 39.5 | 0.0 |
| sg13g2_dfrbpq_1 schematic, hold of D rising | typ | -71.1, -424.2, -293.2, 55.5 | -71.1, -424.2, -286.5, 54.4 | -71.1, -423.1, -286.5, 54.4 | 1.1 |

A search step is at most 2 ps at the typical corner and 4 ps at the slow one (the final brackets were 1.1 ps and 2.4 ps wide), and with `trtol=0.1` every point of these decks lies within one step of the 2 ps run. With the default tolerance the largest move was 24.6 ps (A_dfre_1, typ). A 10 ps largest step with the default tolerance moved A_dfre_1's typical hold of D rising by up to 3.5 ps at (2.5074 ns, 18.6 ps) and was slower. The other constraint tables and B_dfre_1 and sg13g2_dfrbpq_1 at the other corner were not run in this comparison.

Five of these runs at once on 8 cores, with nothing else running, took 29.1 s for A_dfre_1's typical hold of D rising with the 50 ps step and the default tolerance, 50.4 s with `trtol=0.1` and 56.6 s with a 10 ps step.
