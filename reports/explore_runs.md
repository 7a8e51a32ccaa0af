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
