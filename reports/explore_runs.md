# Width searches of A_dfre_1 and dff_t

These are runs of `iterflop explore` on this machine, each in a run folder of its own outside the repository and pinned with `taskset`. Every solve inside a layout has one CP-SAT worker, so a run's outcome does not depend on the cores that it was given. The commits name the product code of the binary that each run used. Runs 1 to 4 promoted the nets of unsatisfiable cores to trunks, which explore no longer does (design review row 91). dff_t and the latch in two sections routed, and their sources are committed (tests/cases/dff_t/layout.toml and tests/cases/lats_t/layout.toml). A_dfre_1 did not route in any run, so no fault copy of it was laid out.

| Run | Cell and source | Command | Commit | Cores | Attempts | Layouts | Wall time |
|---|---|---|---|---|---|---|---|
| 1 | A_dfre_1 in four sections (cells/A_dfre_1/layout.toml) | `explore A_dfre_1 --sites 26 --widest 37 --jobs 4 --placements 4` | a221ab6 | 2 to 5 | 41 | 129 | 36 min |
| 2 | the same | the same | cb5bc70 | 2 to 5 | 55 | 138 | 53 min |
| 3 | A_dfre_1 in seven stages, one model (tests/cases/a_dfre_1_stages.toml) | `explore A_dfre_1 --sites 32 --widest 37 --jobs 2 --placements 2` | a221ab6 | 0, 1 | 5, stopped | 10 | 65 min |
| 4 | dff_t in six stages, one model (tests/cases/dff_t/layout.toml) | `explore dff_t --sites 27 --widest 33 --jobs 2 --placements 4` | a221ab6 before the review fixes | 6, 7 | 7 | 28 | 70 min |
| 5 | dff_t, continued from run 4's widened stages at 28 sites | `explore dff_t --sites 28 --widest 33 --jobs 2 --placements 4` | 9f6ef93 | 6, 7 | 7 | 28 | 51 min |
| 6 | lat_t in two sections (then tests/cases/lat_t/sections.toml) | `explore lat_t --sites 15 --widest 20 --jobs 4 --placements 4` | 9f6ef93 | 2 to 5 | 2 | 4 | 3 min |
| 7 | A_dfre_1 in seven stages, with dff_t's stage columns and order from run 5 | `explore A_dfre_1 --sites 33 --widest 37 --jobs 6 --placements 6` | 9f6ef93 | 2 to 7 | 8 | 48 | 33 min |
| 8 | A_dfre_1 in seven stages, each given its columns (tests/cases/screen_stages.py) | `tests/cases/screen_stages.py BIN OUT 0,1,2,3,4,5 400 2` | the commit of this row, without the later changes of rows 100 and 103, which change no layout | 0 to 5 | 15 ended, stopped | 15 | 13 min |
| 9 | A_dfre_1 with its input buffer (36 transistors) in seven stages, each given its columns (tests/cases/screen_stages.py) | `tests/cases/screen_stages.py BIN OUT 0,1,2,3,4,5 30 2` | the commit of this row | 0 to 5 | 30 ended | 30 | 10 min |

## A_dfre_1 in sections

Run 2 is the one to read, because in run 1 a pulled section placement that no longer fitted the first pass's order ended 36 of the 129 layouts in the trunk model (design review row 90). Run 2 went from 26 to 37 sites and ended with the word unsatisfiable at 37 sites, where no order of the sections fitted the columns that the search had given them (enable 7, master 10, clock 5, slave 11). That verdict holds only for this split of columns, because the search never takes a column back (signoff/pending, review:explore_widening).

No layout of either run routed. Of run 2's 138 layouts, 76 failed in the first section that they routed, 61 in the second and one in the third. That one (attempt 53, placement 1, 37 sites, order enable flipped, clock flipped, master flipped, slave) routed enable and clock, and master was then proved unsatisfiable with the core RESET_B, clkn, clkp, dm, m, mx, n10 and p9, with five trunks (m, clkp, clkn, sf and dm) on five of the seven Metal2 heights across it. The failures of run 2 by section are:

| Section that failed | Unsatisfiable | Undecided |
|---|---|---|
| enable | 38 | 25 |
| slave | 37 | 0 |
| master | 25 | 1 |
| clock | 12 | 0 |

The cores repeat from width to width. The most frequent in run 2 are D and DE (15 layouts) or D, DE and dm (10) in enable, RESET_B, m, n15, sf and sx (15) in slave, RESET_B, dm and mx (8) in master, and CLK with clkn in clock. Enable stayed unsatisfiable or undecided from 4 to 8 columns over the two runs. A probe layout of enable at 7 columns and 30 sites left its whole-cell window undecided at 16 deterministic s, and an offline solve of that window (two workers, 319 deterministic s) proved it infeasible, so more routing time does not help there. Promotion never let a section route. Every net that it promoted (mx, n10, n7, p9, Q, n15, n13, p13, sx, D, DE, den and CLK) is local to one section, and in three layouts the promoted pin CLK then had no access left.

## A_dfre_1 in one model

Run 3 tried the committed hand order and the model's best order at 32 sites. All ten layouts were undecided. The stage that held most clashing items was clock twice and master three times, and the search widened clock from 2 to 4 columns and master from 4 to 6 without a route. It was stopped after five attempts to free its cores.

## dff_t

Run 4 stayed at 27 sites, the width of sg13g2_dfrbpq_1, for seven attempts. All 24 layouts were undecided, and the search widened slave_gate to 2 columns, master to 8 and slave to 4. It then stopped on an error, because joined stages wider than the cell were not yet read as an unsatisfiable placement (fixed in 9f6ef93). Run 5 continued from those columns at 28 sites.

Run 5 routed dff_t at 30 sites (27 columns) with its third placement, in the stage order slave, output flipped, slave_gate, master, master_gate, clock and with master given 9 columns, slave 5, slave_gate 3 and master_gate 2. At 28 and 29 sites every placement was undecided or did not fit its columns. Built again from the committed source, the negotiated route breaks no constraint, so it is the first legal route, and the whole model then ran its 18 deterministic s (172.6 CPU s, 197 s of wall time on one core). The model has 4,426 items, 37,114 variables and 94,485 constraints. The cell uses 37.8 um of Metal2 with 16 vias. It passes drc, lvs, abutment, lef, pex and original in signoff/cases.toml (a run of those checks on the GDS of run 5, 54.43 um2 against 48.99 um2 for sg13g2_dfrbpq_1 at 27 sites), and it is built and signed off with the test cells in CI.

## The latch in two sections

Run 6 routed lat_t's two sections at 16 sites with its fourth placement (store, gate flipped), where the source without an order had been undecided in its store section when it was last measured (at f289209). The gate section's trunks gn and gp lie on heights 3 and 2 and cut 15 block tracks. Each section used 9 of its 30 deterministic s, and the layout took 100 s on one core. The source is committed as the test cell lats_t (the latch of lat_t under its own name), which passes the same six checks and is built in CI.

## A_dfre_1 in one model with dff_t's stages

Run 7 started from dff_t's stage columns and order, with the enable stage placed between master_gate and clock, and tried six placements at each width. No placement routed. Of the 48 layouts, 9 were undecided (at 35, 36 and 37 sites, six of them with most clashes in enable) and 39 did not fit, because each stage was placed in more columns than its counting bound or given columns and the joined stages then needed more columns than the width holds (35 or 36 where 37 sites hold 33). The search widened enable from 4 to 8 columns and ended with the word unsatisfiable at 37 sites, which holds only for that split of columns and for the six orders tried.

## A_dfre_1 in one model, screened

Run 8 is not a run of `explore`. tests/cases/screen_stages.py lays out stage placements of A_dfre_1 drawn with a fixed seed from four stage orders (dff_t's order with the enable stage first or last, flipped or not) and from the columns of each stage (enable 4 to 6, master 8 to 10, slave 5 or 6, output 2 or 3, clock 3 or 4, master_gate 2 and slave_gate 3). Every stage is given its columns, so that it is placed in exactly those. A layout whose negotiated route broke more than 2 constraints was stopped. The binary held the product code of this commit, with the stage room, the notch bridges of the negotiated route and the notch rule of touching items (doc/design_review.rst rows 93 to 95). The run was stopped by hand after 15 placements had ended, when one had routed at 36 sites.

| Placement | Order | Columns (enable, master, slave, output, clock) | Sites | Broken after the negotiated route | Outcome |
|---|---|---|---|---|---|
| 0 | flop, enable | 5, 10, 6, 2, 4 | 38 | 1 | undecided |
| 1 | enable flipped, flop | 5, 8, 6, 3, 4 | 39 | 2 | routed |
| 2 | flop, enable | 6, 10, 5, 2, 4 | 38 | 2 | undecided |
| 3 | enable, flop | 6, 9, 5, 2, 4 | 38 | 5 | stopped |
| 4 | flop, enable | 6, 10, 5, 3, 3 | 39 | 0 | routed |
| 5 | flop, enable | 4, 10, 6, 2, 4 | 37 | 4 | stopped |
| 6 | enable, flop | 4, 8, 5, 3, 3 | 36 | 0 | routed, committed |
| 7 | flop, enable | 6, 9, 5, 2, 3 | 37 | 8 | stopped |
| 8 | flop, enable flipped | 6, 8, 5, 2, 4 | 37 | 13 | stopped |
| 9 | enable flipped, flop | 4, 9, 5, 2, 4 | 36 | 1 | error: a Metal2 piece of 0.06 um2 |
| 10 | flop, enable flipped | 6, 10, 6, 3, 3 | 40 | 1 | routed |
| 11 | flop, enable flipped | 4, 10, 6, 3, 3 | 38 | 0 | routed |
| 12 | enable flipped, flop | 6, 9, 6, 2, 3 | 38 | 5 | stopped |
| 14 | enable, flop | 5, 9, 6, 2, 3 | 37 | 16 | stopped |
| 15 | flop, enable | 5, 8, 5, 2, 3 | 36 | 14 | stopped |

Here flop is slave, output flipped, slave_gate, master, master_gate and clock. Placement 6 routes at 36 sites from a negotiated route that breaks no constraint, and it is committed in cells/A_dfre_1/layout.toml. The kit builds the same function from sg13g2_dfrbpq_1 and sg13g2_mux2_1 in 37 sites. Placement 9 ended in the readback check, which found a Metal2 piece below the kit's least area that the routing model had allowed, and it is listed in signoff/pending. The copy of the committed source with the rule fault cnt_f_spacing (Cnt_f one grid step below the kit's) does not route (undecided), because the narrower contacted gate pitch gives another grid.

An earlier screen of the same kind is not in the table, because its binary had the notch bridges but not the notch rule of touching items. It ended 26 placements in eight orders, four of them with the clock stage between master and slave. Four routed, at 37 to 39 sites, and the two of them that were run through the kit's DRC failed Gat.b (row 95).

## A_dfre_1 with its input buffer, screened

Run 9 screened the 36-transistor A_dfre_1, whose D drives an input buffer (MN17, MP17, MN18 and MP18) in the enable stage, with enable given 6 to 8 columns and the other stages as in run 8. All 30 placements ended: 8 routed, 7 were undecided and 15 were stopped with more than 2 broken constraints after the negotiated route.

| Placement | Order | Columns (enable, master, slave, output, clock) | Sites | Metal2 | Outcome |
|---|---|---|---|---|---|
| 6 | enable, flop | 6, 8, 5, 3, 3 | 38 | 58.80 um | routed, committed |
| 18 | enable, flop | 6, 9, 5, 3, 4 | 39 | 51.72 um | routed |
| 3 | enable, flop | 8, 9, 5, 2, 4 | 40 | 47.76 um | routed |
| 16 | enable flipped, flop | 7, 10, 5, 2, 4 | 40 | 64.20 um | routed |
| 22 | enable, flop | 7, 8, 5, 3, 4 | 40 | 63.84 um | routed |
| 19 | enable flipped, flop | 8, 10, 5, 3, 3 | 41 | 61.26 um | routed |
| 29 | flop, enable flipped | 7, 10, 6, 3, 4 | 41 | 60.24 um | routed |
| 10 | flop, enable flipped | 8, 10, 6, 3, 3 | 42 | 63.36 um | routed |
| 21 | enable flipped, flop | 7, 9, 5, 2, 3 | 38 | | undecided |

Placement 6 is placement 6 of run 8 with two more enable columns, and its negotiated route breaks no constraint. It is committed in cells/A_dfre_1/layout.toml at 38 sites (68.9 um2), where the kit builds the same function from sg13g2_dfrbpq_1 and sg13g2_mux2_1 in 37 sites. The copy with the rule fault cnt_f_spacing stays undecided at 38 sites, as it was at 36.
