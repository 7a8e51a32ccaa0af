Design review
=============

The table lists each fault that the design review found in the plan of the library, with its severity, the change made to the design and the test or run that covers it. A row whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The status cells of the counter block drove no port, so synthesis removed them as unloaded registers and the routed block would contain A_dfsr_1 alone. A_dfre_1 and B_dfre_1 have no scan pins, so no scan chain could pass through them.
     - high
     - The block has the ports CAP, SE, SI, ST and SO. Each status cell is instantiated with a keep attribute and drives a port, and only A_sdfre_1 is on the scan path. Release 2 adds a status cell for each new cell.
     - The sign-off item routed, and a count of every library cell in the synthesised and routed netlists. Not built yet.
   * - 2
     - The Liberty of the set and reset cells gave Q and Q_N both low with SET_B and RESET_B asserted together, which a transmission-gate flip-flop does not do. The logic check simulates that vector.
     - high
     - The set and reset cells are reset-dominant in the circuit, in Liberty (``clear_preset_var1 : L``, ``clear_preset_var2 : H``) and in Verilog. The counting table of the counter states that the reset wins.
     - The sign-off item logic, and an ngspice testbench that asserts both controls in each clock phase at both corners. Not built yet.
   * - 3
     - A counter synthesised with the kit alone has no usable flip-flop with set and reset, because sg13g2_sdfbbp_1 is ``dont_use``. Yosys built each stage from two flip-flops, a latch and gates, which inflates the kit's area.
     - medium
     - The synthesis study adds a second kit baseline that allows sg13g2_sdfbbp_1 through a run-time copy of the kit's Liberty, and lists the sequential cells of every result. The datasheets state which kit cells are ``dont_use``.
     - The cell lists of the synthesis study, and a register-area fixture that contains the built-up stage. Not built yet.
   * - 4
     - The platform's track file lays Metal1 and Metal2 on pitches that differ from the cell grid, so most pins miss a Metal2 track.
     - medium
     - The block flow sets MAKE_TRACKS to a track file that ``iterflop`` writes from the row template.
     - No router violations on the counter block, and an access point on a track for every library pin. Not built yet.
   * - 5
     - One ngspice process for each characterisation trial needs thousands of runs, and the start-up cost alone exceeds the characterisation budget. Without a thread limit each ngspice process also takes nearly two cores.
     - high
     - One ngspice process runs each table. A ``.control`` loop steps the bisections with ``alterparam`` and ``reset``, starts each one from the neighbouring point, takes six steps and sets ``num_threads=1``. Constraint searches use the looser tolerance and begin with 2 by 2 tables.
     - The characterisation stage time of A_dfre_1 and A_sdfre_1 at both corners, on 8 cores and on 2 cores. Not built yet.
   * - 6
     - The CI budget of the plan did not add up for release 2 and was far over on 2 cores, and the spacing fault rebuilt every cell within the sign-off run.
     - high
     - The budget has a 2-core column, every stage of ``make test`` prints its elapsed time, and the spacing fault rebuilds A_dfre_1 alone.
     - The stage times printed by CI on 8 cores and under ``taskset -c 0,1``. The install, Rust build and layout stage times are being built with the first cell. The characterisation, block and study stages are not built yet.
   * - 7
     - The register-area target was set against the kit's flip-flop with a mux in front of it. A synthesis with the kit alone folds the enable into the next-state gates instead, so the target would have asked for an enable flip-flop smaller than the kit's own flip-flop without enable.
     - high
     - The baseline is the real synthesis result with the kit alone, whose register area equals its sequential area. The A cells with an enable have Q alone. After scan insertion the target asks for A_sdfre_1 at 31 sites or fewer, and a miss is reported as a listed miss.
     - The register-area test on the counter netlist synthesised with the kit alone, and the synthesis study. Not built yet.
   * - 8
     - The scan and B cells have 46 to 58 transistors, which a whole-cell placement and routing model is unlikely to solve within its limit. The plan fell back to stages only after the limit was spent.
     - medium
     - A cell of more than about 30 transistors is solved stage by stage from the start. The stages are named in its layout source, and the joining model carries the site limit.
     - The layout stage time of the largest cell on 2 cores. The staged layout of A_dfre_1 and its stage time are being built with the first cell. The larger cells are not built yet.
   * - 9
     - A solver struggles to prove that too few sites is impossible, and the plan allowed an undecided model either to fail or to fall back to stages, which might then write a cell.
     - medium
     - Every placement model carries a counting bound on the columns it needs, so a site limit below the bound is unsatisfiable at once. An undecided model is a failure with its own message, and staging is never a fallback.
     - The unsatisfiable-model fault of the sign-off, and a test that gives A_dfre_1 one site fewer than its committed width and expects a non-zero exit with no GDS or LEF left behind. Both are being built with the first cell.
   * - 10
     - The kit's Liberty is no like-for-like reference. Its clock energy includes the load's CV squared, and its clock-to-Q and setup differ from ngspice on the kit's extracted cell.
     - medium
     - Every kit cell that a datasheet or study sets beside a library cell is characterised by ``iterflop char`` on its ``signoff extract`` netlist.
     - The arcs check on the Liberty of those kit cells. Not built yet.

Second reading of the plan
--------------------------

A second reading of the plan found five more cases. Each was checked with the shortest simulation that shows it (tests/cases/review/run.sh runs them all at the typical corner). All five held, and none of the parts involved is built yet, so each stands in signoff/pending and its rule is stated in the design notes for parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Falling clock edges were never judged. The race margin ran from master off to slave on, which has no events at a falling edge. A gate-level B model whose slave enable follows the master's enable alone passed at +310 ps on the rising edge while it lost Q at the falling edge (358 ps of overlap).
     - medium
     - The falling edge is measured from the slave's enable off to the master's enable on, with a 0 ps minimum at both corners and both slew ends. An interlock in one direction is matched by one in the other.
     - tests/cases/review/b_race_falling_edge.sp. The B race margin bench is not built yet.
   * - 12
     - A clock edge during reset could pulse a B output. With RESET_B low and D high the master's true node is 1 and falls only two gate delays after the master closes. At race margins of 16 ps and less, all accepted by a 0 ps limit, Q_N fell to between 0.57 V and 0 V.
     - medium
     - The master's steering NANDs also take RESET_B, and SET_B in B_dfsr_1. Each B cell gets a testbench that clocks it with one control held and D opposite, and no output may move by more than 10% of VDD.
     - tests/cases/review/b_dfre_reset_clock.sp. The held-control testbench is not built yet.
   * - 13
     - Divide-by-10 with Q0 on C2 counted 0 3 2 5 4 7 6 9 8 1, and S0 from 0000 gave 0011, because every stage captures on a rising edge.
     - medium
     - Divide-by-10 connects Q0_N to C2. The block's testbench checks the connected counter through all ten states in order and S0 from 0000.
     - tests/cases/review/counter_decade_tb.v. The counter testbench is not built yet.
   * - 14
     - Registers mapped to A_dfe_1, A_dfse_1, A_dfsr_1 or B_dfsr_1 stay off the scan chain, because none has a scan version and scan_replace only warns. The latch of the stock kit baseline can't be scanned either, so an area comparison could credit missing scan logic to the library.
     - high
     - The study fails when any register of any compared result is off the chain. The library adds scan versions, or keeps scanned blocks to cells that have one.
     - Not built yet.
   * - 15
     - B_dfsr_1 with the symmetrical latch could not be reset-dominant. With SET_B and RESET_B both low, both slave nodes went to 1 and Q and Q_N both read 0 V.
     - high
     - B_dfsr_1 blocks its internal set in both latches while RESET_B is low, together with the gated master steering.
     - tests/cases/review/b_dfsr_both_low.sp. The reset-dominant testbench is not built yet.

Routing net by net
------------------

The router that solved one CP-SAT model for each net is removed. The cases that its review found are kept below with their outcome under the single routing model of the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Rebuilds were not reproducible. The literals of a net's model sat in a hash map, whose order changes from process to process, so three runs of a test cell wrote three different models and, at a short limit, different GDS files.
     - high
     - Every map that sets the order of variables, constraints, hints or graph edges is ordered.
     - The Rust tests that build nand2_t twice, and once under ``taskset -c 0,1``, and compare the GDS and LEF files.
   * - 17
     - A net whose model is infeasible after other nets were routed was reported as unsatisfiable, although nothing was proved about the cell.
     - high
     - One model holds every net, so unsatisfiable is a proof about the routing model of the cell at its placement, and the message names the infeasible core over the nets. The model keeps each net within two columns of its terminals, and a pin's net within three Metal2 pitches more, so the proof holds for those regions and not for the cell beyond them.
     - The Rust tests that give nand2_t fewer sites than its counting bound and that lay out pins_t, whose four pins need four Metal2 tracks in a cell that has three.
   * - 18
     - A_dfre_1 does not route. The clock nets clkn and clkp take turns failing with m, sx and dm when each net is routed around the ones before it.
     - high
     - Not fixed. One model for the whole cell replaces the per-net rounds. A_dfre_1 is the subject of the sections and trunks of the layout generator.
     - signoff/pending (cell:A_dfre_1:layout).
   * - 19
     - The pin stripes kept only Metal2 clear for the block router's via, whose Metal1 pad (0.29 by 0.21 um) lay 0.175 um from a wire on the next track.
     - high
     - Each pin access point carries the router's via pad as Metal1 that other nets keep their space to (row 24).
     - The test cells' drc, lef and abutment items in signoff/cases.toml. The routed check of the counter block is not built yet.
   * - 20
     - The objective did not put Metal2 first, and a test cell used 14 Metal2 segments.
     - medium
     - The objective costs every via and Metal2 wire above any Metal1 wire of the cell. The gates of the test cells route with no Metal2 where their placement allows it.
     - The Metal2 column of reports/routing_cases.md.
   * - 21
     - Every net started a Python process, so a cell of 46 to 58 transistors would take of the order of an hour on one core.
     - medium
     - One solver process for the routing model of the cell, and one more for the soft model where the hint breaks a constraint.
     - The CPU column of reports/routing_cases.md.
   * - 22
     - A reserved contact or escape step stayed blocked after its net was routed without it.
     - low
     - No reservations remain; every net competes for every position in one model.
     - The single routing model.

One routing model
-----------------

The router holds every net of a cell in one CP-SAT model on a grid of Metal1 stops at every slot and gate and on the block's Metal2 tracks, with diffusion contacts on every track that fits, gate pads at any clear stop between the neighbouring slots, poly jogs and rail-side channels between gates of one net, vias and Metal2 on the block's Metal2 tracks, and pin access points. An unsatisfiable model names its infeasible core over one assumption literal per net. Building and running it on the test cells of tests/cases found the cases below. Figures come from the layout runs listed in reports/routing_cases.md unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - CP-SAT's answer depends on its worker count, and with interleaved search on its batch size, so a LEF committed from an 8-core build would differ from a 2-core rebuild.
     - high
     - solver/solve.py fixes the seed, four workers, interleaved search and a batch size of four, and never reads the machine.
     - The Rust test that lays out nand2_t under ``taskset -c 0,1`` and on every core and compares the GDS and LEF files.
   * - 24
     - A keep-out of Metal2 at the pin's access point alone was too small. The block router lands a Via1 with a 0.20 by 0.29 um Metal2 pad and, by the Metal2 area rule, a 0.72 um stub along its vertical track.
     - medium
     - Each pin access point keeps Metal2 of every net, its own included, 0.21 um away from a 0.2 by 0.72 um stub on its Metal2 track, which is 0.57 um either side of the access point. The point's Metal1 is as tall as the router's via pad and long enough (0.43 um) to meet the Metal1 area rule alone. A keep-out drawn along the track as well blocked the neighbouring Metal2 tracks and was dropped, because the block's Metal2 runs vertically.
     - The test cells' drc, lef and abutment items in signoff/cases.toml. The routed check of the counter block is not built yet.
   * - 25
     - The kit's widths (0.74 um NMOS, 1.12 um PMOS) leave nand3_t, a21oi_t, o21ai_t and and2_t one gap track that clears both diffusions for gate pads, and a pad at a gate and a riser at the next slot are 0.045 um apart in Metal1. With stops at slots and gates alone the four cells route at 5 sites only by hopping over the pads in Metal2 (2.63 to 3.71 um). The kit's sg13g2_nand3_1 sets its middle pad 0.085 um off its gate and its riser beside the slot, with no Metal2.
     - medium
     - A layout source may ask for finer Metal1 stops (``metal1_stops = 3`` adds the thirds of every half pitch) for risers and gate pads. With them nand3_t and o21ai_t route at 5 sites with no Metal2, and a21oi_t and and2_t with less (2.40 and 2.51 um, listed misses). The latch keeps stops at slots and gates, because finer stops grew its model from 2145 to 3455 items and left it undecided at 15 sites.
     - The coarse, fine and committed rows of reports/routing_cases.md, and the sign-off of the test cells in signoff/cases.toml.
   * - 26
     - A pin joined its access points through the model's terminal node, although nothing drawn joins them. xor2_t and lat_t passed the routing model and failed LVS with their pins' nets in two pieces.
     - high
     - A pin and a diffusion take exactly one access point or contact, and only gates pass the tree on through their poly. Every answer is checked from its drawn shapes alone, net by net, before the GDS is written.
     - The LVS items of signoff/cases.toml, and the connectivity check of every layout run.
   * - 27
     - Where a wide device shares a slot with a narrow one, its extra height ended at the slot, 0.19 um past its gate against the 0.23 um of Act.c (lat_t, in the kit's drc).
     - medium
     - Each device's Activ reaches the drain and source extension past its gate, beyond the slot where it is wider than its neighbour.
     - The drc item of lat_t in signoff/cases.toml.
   * - 28
     - Without a start, CP-SAT found no solution of the mux2_t and lat_t routing models within 60 deterministic seconds. Trial solves of the written mux2_t model with eight workers, with one worker and no objective, and with hint repair switched on ended the same way, and the hint repair did not mend a negotiated route that broke eleven constraints.
     - high
     - A negotiated-congestion route over the same grid seeds the model. Where it still breaks a constraint, a soft copy of the model, in which a spacing or area constraint may break at a cost above any routing cost, starts from it, and its answer becomes the hint. The model's own answer is the one written, and the failure message of a model that stays open says undecided.
     - The routed rows of reports/routing_cases.md, and the Rust test that routes lat_t at a tiny limit and expects undecided.
   * - 29
     - Vias at every slot and gate let a net reach a Metal2 track of the block, which lies as little as 0.015 um from a slot (inv_t), through Metal1 jogs far below the Metal1 area rule, and such jogs made notches.
     - medium
     - Vias, Metal2 and horizontal Metal2 lie on the block's Metal2 tracks only, and a via's node must carry Metal1 wire past the via pad that meets the area rule with the pad (0.182 um).
     - The drc items of signoff/cases.toml.
   * - 30
     - With finer stops, the mux2_t answer at 11 sites failed the spacing re-check: a Metal1 wire and a pin access point of net S were 0.17 um apart, although the solver had used the wire that fills the notch. Pruning kept only what the model's tree reached, and the filling wire touched both in metal while its own nodes lay off the tree.
     - high
     - Pruning keeps every used item that drawn Metal1, Metal2 or poly joins to a terminal of its net, as the connectivity check counts them.
     - The fine row of mux2_t in reports/routing_cases.md, which failed in the sweep at commit 4d96fa0 before the fix and routes in the sweep at f289209, and the spacing re-check and connectivity check of every layout run.

Sections and trunks
-------------------

A cell of more than about 20 transistors is built from sections of latch size joined by horizontal trunks. The trunk model tries every order and flip of the sections, runs each trunk from the first to the last gate or diffusion of its net, and lays it on a Metal2 height or, until row 52, a reserved Metal1 track. Each section is placed twice, the second time with its joining nets pulled towards their other sections, and the sections are routed one after another from the left, each in its own model with the trunks as terminals and the wires of the sections before it fixed. Rows 31 to 37 are the faults of the plan's review of sections and trunks that this builds, rows 38 to 45 come from a review of the built change, in which each high finding was shown by a run, and rows 46 and 47 from layouts of A_dfre_1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The five joining nets of A_dfre_1 did not fit as Metal2 trunks over whole sections. At most four Metal2 trunks overlap at one x, because two on neighbouring heights break the Metal2 space, and three where a pin's keep-out lies.
     - high
     - A trunk runs from the first to the last gate or diffusion of its net, and a Metal2 trunk one block track past each end so that the outermost terminals have a tap on either side. The model refuses two overlapping Metal2 trunks closer in height than the tap via pads allow, keeps one free access point for every pin, and lays a trunk on a reserved Metal1 track where no Metal2 height is left. More trunks over one x than there are heights are refused before the search.
     - The trunk model's Rust tests (four Metal2 trunks at one x and not five, three where a pin may lie and not four, nine over one x refused at once and eight laid on both layers), and the printed trunks of A_dfre_1.
   * - 32
     - The promotion loop could repeat forever, and it contradicted the single route that CI runs for each cell.
     - high
     - Promotion runs only in ``iterflop explore``. It stops with unsatisfiable, naming the section and its core, when the core holds no net that is not yet a trunk, and with undecided at an undecided model. ``make`` and CI build once at the committed width with the trunks that the layout source lists.
     - The Rust test that explores pins_t in two sections at 4 sites, which promotes A1 and Y1 to trunks and then stops with its first section and the core A1.
   * - 33
     - A horizontal Metal2 trunk cuts every vertical Metal2 track of the block that it crosses, not one.
     - medium
     - A Metal2 trunk costs the block tracks within its drawn extent, and every run prints that count with each trunk. Another net's vertical Metal2 cannot cross a trunk, because the trunk is a fixed shape of its own net.
     - The Rust test that counts 9 block tracks for a trunk between terminals 2.88 um apart, which runs over 3.84 um (3.84 / 0.48 + 1), and the trunk lines of every sectioned run.
   * - 34
     - Offsetting a narrow device to let a rail-side channel pass closes a Metal1 track, so a channel over foreign gates may cost more tracks than it frees.
     - medium
     - Not built. The trunk model offers no channel trunks and no device offsets, so poly carries a net only between neighbouring gates of that net, as in the cells routed in one model.
     - None.
   * - 35
     - At the committed width an unsatisfiable or undecided section must fail with the model, the width and the status, and leave no GDS or LEF.
     - medium
     - The message names the routing model of the section, the cell, the width and the status, and the layout command removes earlier output before it starts.
     - The Rust test that lays out pins_t in two sections at 4 sites and expects the unsatisfiable first section and no GDS or LEF.
   * - 36
     - A test one site below the committed width tested the solver rather than the generator.
     - medium
     - That test is dropped. A site limit below the counting bound is unsatisfiable at the first placement model, which the unsatisfiable-sites fault of signoff/iterflop.toml expects.
     - The unsatisfiable-sites fault of signoff/iterflop.toml.
   * - 37
     - A cut table that only prints cannot stop a placement that no route can meet.
     - medium
     - Each section's demand at every slot and gate (a net needs a track at its diffusions and strictly between its outermost gates and diffusions, unless its own jog or channel spans the cut or it rides a trunk) is compared with the Metal1 and Metal2 wires through the cut that no fixed shape blocks and that can carry different nets at once. A section over capacity is refused as unsatisfiable before any routing model is built, naming the cut.
     - The cut Rust tests (a cut at capacity accepted, one net over refused and named, the larger excess named in either order, and capacity and demand on a small grid against the hand count).
   * - 38
     - A later section failed its own spacing re-check. A notch between two wires of one net, filled by a third, was judged by whether the filling wire was in the later section's answer, and wires of the sections before it are fixed shapes that are in no answer. pins_t in two sections at 5 sites stopped with a spacing error of net Y1.
     - high
     - The re-check takes the net of a fixed filling wire as its owner's.
     - The Rust test that routes pins_t in two sections at 5 sites, and the sign-off of that layout (drc, lvs, abutment, lef, pex and original passed in one run).
   * - 39
     - A net could not reach its own trunk. Every item whose shape lies within the space of a fixed shape of its own net, without touching it, was closed to every net, so the Metal2 segment below a trunk and the via beside it were unusable. Metal2 heights next to the contact rows were tried first and took the Via1 of every foreign contact under them. lat_t in two sections at 16 sites gave the core x, a net already on a trunk.
     - high
     - Such an item stays open to the owner's net, and the model asks for a filling item of that net whenever it is used. The trunk model tries the heights between the rows first.
     - lat_t in two sections at 16 sites (tests/cases/lat_t/sections.toml) gave the core x before the fix and was undecided in its store section after it, a listed miss in signoff/pending. No Rust test runs it, because its layout takes several minutes.
   * - 40
     - The layer and track search had no count limit. Nine overlapping trunks took 3.4 s to refuse, and with five sections the search could run for hours.
     - medium
     - More trunks over one x than heights are refused at once, and the search stops after 20,000 nodes with undecided.
     - The Rust tests that refuse nine overlapping trunks in under 0.1 s and that stop eight trunks beside a pin as undecided.
   * - 41
     - The cut demand counted gate nets at their own gate and nets that a poly jog may join, so a refusal was no proof.
     - medium
     - A gate alone needs no track at its own cut, and a net needs none where its own jog or channel spans the cut.
     - The cut Rust test of a gate net with and without its jog.
   * - 42
     - A pin's window was kept in the first section by index, while the pin was routed in the first section of the chosen order.
     - medium
     - Both follow the chosen order, and the window lies within the x range of the section that routes the pin.
     - The Rust test of a pin net in two sections in both orders.
   * - 43
     - A later section is routed beside the fixed wires of the sections before it, so its unsatisfiable core is a proof about that model and not about the cell. A joint model might route where the sections one after another do not.
     - medium
     - Not fixed. The message of a later section names the sections whose wires it keeps fixed. A guard band at each boundary, or a joint solve with the left neighbour before a section is reported, is not built.
     - The message test of the sectioned pins_t route.
   * - 44
     - Input errors of the trunk model (too many sections, a trunk on a net that meets no device) read as unsatisfiable, and ``explore`` would widen through them.
     - low
     - They are checked before placement and fail as input errors.
     - The Rust test of lat_t in six sections.
   * - 45
     - ``explore`` printed the trunks to commit without the layer that the source had fixed.
     - low
     - The layer is printed where the source gives one.
     - None.
   * - 46
     - A Metal2 trunk ended at the block track nearest its outermost terminal. In a trial of A_dfre_1 at 28 sites the clock section lay at the cell's edge with one tap of clkp 0.06 um from its diffusion and no room for the via's Metal1 area, and its routing model was unsatisfiable with the core clkp alone.
     - medium
     - A Metal2 trunk runs one block track past each end.
     - The trunk cost Rust test. The trial was not repeated after the fix, because it then stopped in its enable section (row 47).
   * - 47
     - The enable section of A_dfre_1 (the DE inverter and a transmission-gate mux whose slots carry D, dm and sf, with DE and den crossing between its gates) does not route. At 27 sites its routing model is unsatisfiable with the minimal core D, dm, sf, and trials at 27, 29 and 30 sites, with dm and sf on reserved Metal1 tracks, with the mux's gates split so that no diffusion net crosses, or with the section spread over more columns, ended unsatisfiable or undecided. As a cell of its own with four pins it stayed undecided at 6, 7 and 8 sites.
     - high
     - Not fixed. A_dfre_1 stays in signoff/pending with its core, trunks and cut tables.
     - reports/a_dfre_1_sections.md.
   * - 48
     - A bisection that starts from its neighbour's result took six steps, as the plan's Characterisation section has it. In a 2 by 2 constraint table at the slew index ends the neighbour lies 4.15 ns of ramp away, so the warm bracket was about 4.35 ns wide and six steps left 68 ps. The same decks run with six steps and with steps down to 1 ps gave values at the three later points that were 24 to 65 ps too large (A_dfre_1's removal before layout, and sg13g2_dfrbpq_1's).
     - high
     - Every search takes at least six steps from a neighbour and ten from the first bracket, and more where the bracket is wide, until one step is within 2 ps (4 ps at the slow corner), at most 16. The count is fixed before the run from the bracket widths. The warm bracket holds a quarter of the ramps' move either side plus 0.1 ns, because constraints moved by at most a fifth of it, and a bracket that misses falls back to the first one. At 2.5074 ns slews the largest step moved a boundary by up to 24 ps, so constraint trials set ``trtol=0.1`` (row 107).
     - The Rust tests of the step count, the RC stage's bisection and a warm bracket that misses, and the reference cells' arcs check in ``make test``.
   * - 49
     - A warm bracket of a pulse width could reach below minus one ramp, where the pulse's breakpoints are out of order. ngspice only warned (non-increasing PWL time points), and the run went on. It happened in four pulse tables of the kit cell and A_dfre_1. The values held, because such a trial fails as a low end should.
     - medium
     - The warm bracket is clipped to the first bracket, whose stimuli are checked in order before the run, and the warning fails a run.
     - The Rust test of the log's failure marks.
   * - 50
     - The finer searches add about half again to the transients of a constraint table (36 to 59 for each side state of a 2 by 2 table at the typical corner with 1 ps steps). Projected over release 1's cells, the 2 by 2 tables alone take about 10 minutes on 8 cores, against the plan's 8 minutes for extraction and characterisation.
     - high
     - Partly. The step is 2 ps, not 1 ps, and the warm bracket is half as wide as before. The stage prints its time, and the measured figure of each release stands in its closing note. The budget is not met by design.
     - The ``stage characterise`` line of CI.

Metal2 heights, split-gate escapes and stage order
--------------------------------------------------

Horizontal Metal2 now lies on seven heights of its own at 0.42 um, the least pitch that the rule table allows for two wires with via pads (0.41 um) spread over the band of the Metal1 tracks, and a via off a Metal1 track stands on a Metal1 strap from the nearest track. Trunks lie on these heights only. The placement gives every enclosed split-gate column an escape, and stages are ordered by a model. Rows 51 to 55 are the faults of the review of this change, each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 51
     - Two of the three escapes first credited for an enclosed split-gate column could not be drawn. At A_dfre_1's slave input gate the NMOS-to-PMOS joins on both neighbouring slots leave 0.35 um of free Metal1, while a gate contact's Metal1 needs 0.52 um with its spacing and a Via1 pad 0.57 um, and no other gate of clkp in the NMOS row or of clkn in the PMOS row lies in the slave, so the rule would have passed a column that then fails to route.
     - high
     - Only escapes that can be drawn count: a crossed transmission gate, a rail-side channel to another gate of the same net in the same row, or one join lifted onto vertical Metal2 (row 53 replaces the empty column of the first fix).
     - The Rust tests ``an_enclosed_column_beside_empty_columns_is_refused`` and ``an_enclosed_column_is_accepted_crossed_with_partners_or_lifted``.
   * - 52
     - Room for five trunks beside a pin held only when the pin's access point lies on a contact track. A trunk clears the block router's keep-out only 0.67 um from the access point, so an access point on 0.995, 1.355, 2.425 or 2.785 um leaves four trunks and one on 1.71 or 2.07 um leaves three. A pin pad fits on a contact track only between contacts 0.73 um apart, and the trunk model's pin check saw supply contacts alone.
     - medium
     - Trunks lie on seven Metal2 heights of their own. The trunk model keeps for each pin an access point whose pad clears every contact of another net and whose keep-out clears every trunk, so the capacity beside a pin follows its access track.
     - The Rust tests ``trunks_beside_a_pin_follow_its_access_track`` (each track at and one over its limit), ``five_trunks_are_refused_where_only_inner_tracks_are_open`` and ``a_pin_pad_clears_contacts_of_other_nets``.
   * - 53
     - An empty column beside a join is no escape for an enclosed split-gate column. The join still spans the band from row to row, the gate pad's Metal1 is 0.26 um along x (0.62 um needed between joins), and a Via1 on the pad needs a Metal2 stop within 0.145 um of the gate. A_dfre_1's stage placement had empty columns beside both split-gate columns and its clashes stayed at the slave input gate.
     - high
     - The placement model gives every enclosed split-gate column a crossed transmission gate, a channel partner for both gates, or a join lifted onto vertical Metal2 at a Metal2 stop offered at the slot, and the joined placement is checked again, naming any column without one.
     - The Rust tests of row 51, ``a_transmission_gate_alone_is_placed_crossed``, and the escapes printed for A_dfre_1 in reports/a_dfre_1_one_model.md.
   * - 54
     - Hand-ordered stages put A_dfre_1's clock stage at one end, so clkn and clkp crossed most of the cell and, with sf, RESET_B, m and sx, held the clashes that were left after the split gates were crossed.
     - medium
     - Stages are ordered and flipped as blocks by an exact search that keeps the widest cut demand of the nets between them smallest, then their summed span, and every run prints the order and that demand.
     - The Rust test ``stage_order_keeps_the_shared_net_short_in_either_listing``, and the stage order printed in reports/a_dfre_1_one_model.md.
   * - 55
     - Stage order decides whether a repair of the negotiated route can stay local. With the clock stage moved by hand between master and slave, A_dfre_1's negotiated route left 13 clashing items at 32 sites instead of 20, and the broken constraints after the soft repair gathered around one pin.
     - medium
     - Stage order is chosen by the model of row 54.
     - The clash table of A_dfre_1 for the chosen order in reports/a_dfre_1_one_model.md.

Three-step routing solve
------------------------

A cell or section is routed in three steps: the negotiated route is checked against every constraint of the routing model, its clashes are repaired in windows with everything outside them fixed, and the whole model then shortens the legal route. Rows 56 to 62 are the faults of the plan's review of this solve, rows 63 to 70 come from a review of the built change, and rows 71 to 73 from runs of A_dfre_1 and mux2_t.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - Four sections that each took the cell's whole routing limit did not fit the layout budget of a flip-flop, and the spacing fault repeats the build.
     - medium
     - The routing limit is one budget for the cell. A section may state its ``share`` in the layout source, the others split what is left equally, and every run prints each section's budget and use.
     - The Rust test ``section_shares_past_the_whole_limit_are_refused``, and the section lines printed by every sectioned layout.
   * - 57
     - The negotiated route's clash count left out the one pin on each Metal2 track of the block, so a route without clashes could hand the model a complete but infeasible hint. nand2_t's negotiated route breaks exactly that constraint while the router counts no clash.
     - high
     - A clash is any constraint of the routing model that the route breaks, as the model reports for a hint, and windows are drawn around the items that the route uses in each broken constraint.
     - The Rust test ``a_planted_pin_collision_counts_as_a_clash``, and nand2_t's printed count of one broken constraint.
   * - 58
     - A last window of the whole cell started from the unrepaired route, and an unsatisfiable one was solved again in the next step at twice the cost.
     - high
     - Windows widen to two, four and eight columns only while something outside stays fixed, a window without a route only widens, and the whole model runs once, from a legal route.
     - The Rust tests ``a_window_without_a_route_widens_and_never_fails_the_cell`` and ``an_undecided_whole_cell_window_leaves_no_route_and_no_proof``.
   * - 59
     - With four interleaved workers CP-SAT returned every assumption as the core, and shrinking it took one solve for each net.
     - medium
     - The core comes from a solve of one worker with one assumption a net, no objective and no linear relaxation, within the optimisation share of the routing limit.
     - The failure tests ``unroutable_cell_names_its_blocking_nets`` and ``explore_ends_an_unroutable_section_with_its_core``.
   * - 60
     - A margin of twice the first-route time tied to the last step allowed any limit, because that step accepts a legal hint at once, and no figure was kept for the first legal route of the earlier steps.
     - low
     - Every layout prints and reports the step that found the first legal route, the deterministic time within that step and the step's allowance, and each committed routing limit keeps the allowance at twice that time or more.
     - reports/routing_margin.md.
   * - 61
     - One window solve for each clash fixes the other clashes' items, which break hard constraints, so every such window is infeasible by construction.
     - low
     - All windows are free at once in one model.
     - The Rust test ``two_clashes_eleven_columns_apart_are_repaired_in_one_model``.
   * - 62
     - Every routing solve carried one assumption literal a net, so CP-SAT ran one sequential worker, which spent the limit in root linear relaxations. A_dfre_1's whole model at 32 sites made 10 conflicts in 60 deterministic s, and 212,022 without the LP subsolvers.
     - high
     - Routing solves hold no assumptions, leave out CP-SAT's LP subsolvers and build no linear relaxation, and every solve prints its conflicts, branches, deterministic time and first solution.
     - tests/solve_parameters_test.py, and the solve lines of every layout in ``make test``.
   * - 63
     - Where the whole-cell window was undecided, the whole model ran again from the same negotiated route with the objective added, which is the harder search. mux2_t found no route with its objective in 61 deterministic s and found one without it in 15.6.
     - high
     - The whole model runs only from a legal route. An undecided whole-cell window ends the cell as undecided.
     - The Rust test ``an_undecided_whole_cell_window_leaves_no_route_and_no_proof``.
   * - 64
     - The whole-cell window's time depended on how many narrow windows had run before it (half the limit for mux2_t, an eighth of it after three narrow windows), and the first-route time added in the earlier windows' time.
     - high
     - The narrow windows share 0.3 of the limit, the whole-cell window has 0.4 of its own, and the optimisation 0.3. The first route is recorded within its step, beside that step's allowance.
     - The Rust test ``window_allowances_keep_the_whole_cell_share``, and the first-route lines of reports/routing_margin.md.
   * - 65
     - The one-worker core solve ran CP-SAT's default linear relaxation. A core model of mux2_t made 3,365 conflicts in 4 deterministic s with it and 208,275 in 15 s without it, so a large cell would end with no core.
     - high
     - The core solve builds no linear relaxation.
     - tests/solve_parameters_test.py. A core of a cell larger than pins_t is not tested, and signoff/pending lists that.
   * - 66
     - Routing solves still ran a linear relaxation in the quick_restart subsolver, which the ignore list did not name (an LP of 998 rows in o21ai_t's window).
     - medium
     - Routing solves set the linearization level to 0. A rerun of that window then reported no LP iterations.
     - tests/solve_parameters_test.py.
   * - 67
     - The whole model always used all of its time, and any rise of a limit for the first-route margin became optimisation time.
     - medium
     - The optimisation has a share of its own (0.3 of the limit), apart from the repair allowances that the margin sets.
     - The routing time of every test cell in reports/routing_margin.md.
   * - 68
     - In a section, an unsatisfiable whole-cell window proves only that the section has no route beside the wires of the sections before it.
     - medium
     - Not fixed. The message of a section names the sections whose wires it holds, and no joint solve with the earlier sections is built.
     - signoff/pending (review:section_joint_proof).
   * - 69
     - The test of the answer on two cores built nand2_t, which no window repairs and whose solve ends optimal, so the chain of allowances was never compared.
     - medium
     - A second test builds xor2_t, which a window repairs and whose optimisation stops at its limit, and compares the report's repair and first-route lines as well as the GDS and LEF.
     - The Rust test ``a_window_repaired_answer_is_the_same_on_two_cores``.
   * - 70
     - The shares did not add up to the limit (the core solve came on top), and each section of a cell took the whole limit.
     - low
     - The shares add up to 1, the core solve takes the optimisation share in place of the optimisation, each section has its budget, and every layout prints the routing time used against its limit. CP-SAT overruns a limit by a few percent.
     - The Rust test ``window_allowances_keep_the_whole_cell_share``, and the printed use of every layout.
   * - 71
     - The stage order that the model chose for A_dfre_1 (widest cut demand 6 against 8 as listed) left 47 clashing items at 32 sites, where the listed order left 34 and a hand order with the clock stage between master and slave 14. Two hand orders with the same widest demand and summed span left 14 and 34, so neither figure predicts the clashes.
     - medium
     - A layout source may commit a ``stage_order`` found by trying orders, which takes the place of the model's. The model stays as the default.
     - The clash table of reports/a_dfre_1_one_model.md.
   * - 72
     - Without the soft model of the earlier solve, mux2_t's whole model with its objective stayed undecided at 61 deterministic s from a negotiated route with 4 broken constraints, because its two-column windows already hold the whole cell.
     - medium
     - Window solves carry no objective, and the last repair is a whole-cell window. With four workers that window found mux2_t's route at 11 sites. With the one worker of row 73 it does not, and mux2_t is held to 12 sites, where the two-column windows repair it, and listed.
     - mux2_t's row in reports/routing_margin.md, and signoff/pending (case:mux2_t:width).
   * - 73
     - CP-SAT 9.15's interleaved search with four workers gave different answers for one model from run to run. mux2_t's whole-cell window found a route at 12.5 deterministic s in one run and none within 33.8 in the next, and two runs of the same window at 6 deterministic s counted 11,667 and 13,769 conflicts, with or without a hint, a solution callback or the feasibility jump. One worker repeated 70,050 conflicts exactly.
     - high
     - Every solve runs one worker without interleaving. The committed routing limits are measured again under it.
     - tests/solve_parameters_test.py, the Rust tests ``nand2_t_answer_is_the_same_on_two_cores`` and ``a_window_repaired_answer_is_the_same_on_two_cores``, and reports/routing_margin.md.

Width search by columns
-----------------------

`iterflop explore` now counts width in columns, gives the failing section or stage one column more when nothing new can be promoted, lays out the best few placements at each width as separate runs, and commits a width only when the fault copies of the sign-off configuration route too. Rows 74 and 75 are the plan's faults that this change answers, rows 76 to 89 come from a review of the built change before it was committed, row 90 from the first search of A_dfre_1, row 91 from a review of promotion after the two searches of A_dfre_1 in sections, and row 92 from a study of one of their failures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - The spacing fault rebuilds a cell at its committed width with a lowered Cnt_f, so the copy re-solves placement, trunks and route. A width chosen because it just routed may leave the copy undecided, and an undecided rebuild exits before drc and counts as a crash, not a catch.
     - high
     - A width is committed only when every fault that rebuilds the cell routes in a patched copy with the candidate source. An undecided or unsatisfiable copy is named and the search widens. A fault that expects a failure is not laid out, and a fault patch that no longer applies to the committed source without fuzz is named.
     - The Rust tests ``an_undecided_fault_copy_stops_the_commit`` and ``explore_widens_a_narrow_section_until_it_routes``. Both faults caught in ``signoff run`` waits on A_dfre_1's layout (signoff/pending).
   * - 75
     - ``explore`` could not widen a sectioned cell. A core that names only trunk nets and a net local to one section repeats, the search stopped at the first undecided placement, and a site more did not always add a column.
     - medium
     - When no placement routes, the group that a proof names, or else one that a run leaves undecided, gets one column more (row 91). Undecided placements are listed and the search goes on. Width is counted in columns, and a step without a named group goes to the next width that adds a column.
     - The Rust test ``explore_widens_a_narrow_section_until_it_routes`` (pins_t widened from 4 to 6 sites, one section at a time), and the A_dfre_1 and dff_t runs in reports/explore_runs.md.
   * - 76
     - The earlier explore test expected messages that the new search no longer prints, and the fault lists of the new tests were read by no test.
     - high
     - The test was rewritten, and two tests use the fault lists.
     - ``explore_ends_an_unroutable_section_with_its_core``, ``an_undecided_fault_copy_stops_the_commit``.
   * - 77
     - A run was read from its outcome file alone, which is written before the GDS and LEF, so a run that routed and then failed while writing them read as routed.
     - medium
     - A run counts as routed only with a zero exit and both files, and a failure only with a non-zero exit. Anything else is an error, which stops the search.
     - The Rust test ``an_outcome_that_its_exit_or_files_contradict_is_an_error``.
   * - 78
     - Only the first routed placement at a width had its fault copies laid out, so the search could widen past a width where another placement passes every copy.
     - medium
     - The fault copies of each routed placement are laid out in placement order, and the first placement that passes them all is committed.
     - Run by ``an_undecided_fault_copy_stops_the_commit`` with one placement. No test has two routed placements whose copies differ.
   * - 79
     - A fault copy that failed for another reason counted as a refused width, and the final message could call the cell unsatisfiable although it routed.
     - medium
     - A fault copy that ends in error stops the search, and a refusal by a copy is named as such in the final message.
     - Not tested. The error path is the same function as the main runs', which ``an_outcome_that_its_exit_or_files_contradict_is_an_error`` tests.
   * - 80
     - Two branches still widened by one site, which can repeat an attempt unchanged (33 and 34 sites hold the same 30 columns), and one of them kept the promoted trunks.
     - medium
     - Both step to the next width that adds a column. Promotion, which kept the trunks, is gone (row 91).
     - The A_dfre_1 run in reports/explore_runs.md. No unit test.
   * - 81
     - The group widened was the first that any run named, undecided or not, and a widening is never undone, so the columns up to the widest width can go to a section that is only undecided while the one that needs them gets none.
     - medium
     - Partly fixed. A proof is preferred to an undecided run. Widenings are still never undone, so an unsatisfiable verdict holds only for the columns as they were split.
     - signoff/pending (review:explore_widening).
   * - 82
     - Promotion takes nets local to one section as well as joining nets, and each promotion costs a whole attempt. In the A_dfre_1 runs no promotion of a local net (mx, n10, p9, Q) let a section route.
     - low
     - First kept, because the plan promotes the nets of a core, and then dropped after the A_dfre_1 runs (row 91).
     - Row 91.
   * - 83
     - A source with neither sections nor stages ran into a refused candidate and a missing outcome.
     - low
     - Such a source is refused before the first attempt.
     - Not tested.
   * - 84
     - The faults were read only after a placement routed, so a bad sign-off file ended a long search at its end, and a fault's name was ignored.
     - low
     - The faults are read and their patches checked before the first attempt, and a fault's name is used where it has one.
     - Not tested.
   * - 85
     - tests/faults/unsat_sites.patch edits the line ``sites = 27`` and its neighbours, and the candidate put its order key between them.
     - low
     - The order key goes last among the top keys. A patch that does not apply to the committed source without fuzz is named when the search commits, and must be rewritten with the source.
     - The commit step of ``explore_widens_a_narrow_section_until_it_routes`` runs the check.
   * - 86
     - Candidates are written by editing the source's lines, so a group written as ``name="master"`` would lose its columns and the search would repeat its attempt.
     - low
     - Each candidate is read back and its sites, columns, order and trunks compared with the search's own before any run.
     - ``explore_widens_a_narrow_section_until_it_routes`` reads back every candidate. No test has a source that fails it.
   * - 87
     - The stage widened in a staged cell is counted from the clashes of the negotiated route, which a repair window may already have removed, and a status is read from the words of a message.
     - low
     - Not fixed. The clashes after the repair are not written, and the stage is a hint for the search, never a result.
     - ``the_stage_with_most_clashes_is_the_one_widened`` tests the count.
   * - 88
     - The README and the usage line described the old search, and the search no longer echoes the cut tables.
     - low
     - Both describe the new search. Each run's tables are in its layout.log and sections.txt under build/explore.
     - Read.
   * - 89
     - A widest width below the first ended at once with an empty verdict, and a verdict named the widest width rather than the last one tried.
     - low
     - Such a widest width is refused, and the verdict names the last width tried.
     - Not tested.
   * - 90
     - A section layout keeps the first pass's order in its pulled pass, and a pulled placement that takes more columns may no longer fit that order. In the first A_dfre_1 search 36 of its 129 layouts ended in the trunk model with no order that fits, which the search read as a width without a named section.
     - medium
     - A pulled placement that does not fit the order leaves the first placement in place, and the run says so.
     - The second A_dfre_1 search in reports/explore_runs.md.
   * - 91
     - Every net that joins sections starts on a trunk, so promotion only ever added nets local to one section, which the plan's trunk does not carry. In the two searches of A_dfre_1 in sections (129 and 138 layouts) it made 46 promotions, none of which let a section route. In 10 attempts the promoted trunks filled the trunk capacity so that no placement was left, and in three layouts the promoted pin CLK lost its access. A copy of the clock section with the CLK pin's keep-out removed stayed undecided with the CLK trunk and was proved infeasible offline, and routed without it.
     - medium
     - ``explore`` no longer promotes. When no placement routes, it widens the section that a proof names, else one left undecided, else the cell by a column. ``layout`` refuses a trunk whose net lies in one section as an input error naming the net. The plan's Sections and trunks section still describes promotion (signoff/pending).
     - The Rust tests ``explore_ends_an_unroutable_section_with_its_core``, ``explore_widens_a_narrow_section_until_it_routes`` and ``a_trunk_inside_one_section_is_refused``.
   * - 92
     - In A_dfre_1 at 32 sites in sections, the clock section (two inverters in three columns) was unsatisfiable without any trunk of its own. Its NMOS drains have one contact each on the 0.63 um track, closed on both sides by VSS contacts, so each must rise across 0.995 um at its slot. The clkn trunk over every block track of the section closes the pin's tracks from 1.355 um up, and on 0.995 um the CLK pin pad meets a drain riser at every block track. The trunk model accepted the plan, because its pin window checks contacts and trunks but not the Metal1 that a contact must draw to leave. A copy without the CLK pin keep-out routed the section.
     - medium
     - Not fixed. The pin window must also close a track where the pad meets the riser of a contact whose own track is closed on both sides. A cruder rule that closed the track at every signal contact made the trunk model refuse A_dfre_1 at 32 sites.
     - signoff/pending (review:pin_window_risers).

Notches and stage room
----------------------

A_dfre_1 first routed in one model from seven stages once each stage was held to the columns that its source gives, once the negotiated route respected notches of one net, and once the conflict model counted a notch between two items that touch elsewhere. Rows 93 to 95 are those changes, found in layouts of A_dfre_1, and rows 96 to 104 come from a review of the built change by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 93
     - A stage given ``columns`` was placed in at least that many, and its spread then took more. In explore run 7 the joined stages of A_dfre_1 needed 35 or 36 columns where 37 sites hold 33.
     - high
     - A stage or section given ``columns`` is placed in at most those columns, and ``columns`` below the group's counting bound is refused as an input error naming the group.
     - ``a_group_given_columns_gets_no_more_room`` and ``a_stage_given_more_columns_than_its_bound_takes_them``.
   * - 94
     - The negotiated route ignored two items of one net closer than the spacing rule. In A_dfre_1 at 37 sites with the enable stage last, the router counted no clash and the routing model found 4 broken constraints, every one such a notch, and no repair window found a route.
     - high
     - A net's tree keeps apart two of its items that no item of the net can fill between, as it does for exclusive pairs. After the negotiation each notch gets the cheapest free item that fills it, and the step line prints the notches left.
     - ``a_notch_of_one_net_gets_its_bridge``, ``a_notch_without_a_free_bridge_is_counted``, ``a_pair_that_nothing_can_bridge_is_kept_apart`` and ``the_cheaper_of_two_bridges_is_taken_in_either_listing``.
   * - 95
     - Two items whose shapes touched were always allowed to share a net. The kit's DRC found Gat.b (GatPoly space or notch, 0.18 um) at (10.572, 1.89) um in a 39-site A_dfre_1, where two gate pads of one gate met through one pad's poly line and stood 0.06 um apart beside it.
     - high
     - Two touching items are foreign only where their own shapes fill every gap closer than the rule between them. Otherwise the pair needs an item that fills what is left, or is exclusive.
     - ``touching_pads_that_leave_a_notch_are_kept_apart``, ``uncovered_parts_of_a_rectangle``, and the drc item of A_dfre_1 at 36 sites in the library's sign-off.
   * - 96
     - A group without ``columns`` still takes all that the other groups' bounds leave, and the room leaves out the break columns of the join, so two such groups can still join wider than the cell.
     - medium
     - Not fixed. A_dfre_1's source gives every stage its columns.
     - signoff/pending (review:stage_room).
   * - 97
     - When every group gives ``columns`` and no group is named, explore steps to a width whose new column no group may use, and repeats the attempt with an empty column.
     - low
     - Not fixed.
     - signoff/pending (review:explore_all_columns).
   * - 98
     - dff_t, the only test cell with ``columns``, gets a different placement and route, so the figures of reports/explore_runs.md and reports/routing_margin.md for it are those of their commits only.
     - low
     - dff_t is laid out again by ``make`` and signed off in signoff/cases.toml. The reports keep the commits that made them.
     - The cases sign-off in ``make test``.
   * - 99
     - The tree does not keep an item away from a fixed shape of its own net when no item of the net can fill the notch, which the routing model forbids.
     - medium
     - Not fixed, because a change of the router changes every committed layout again.
     - signoff/pending (review:router_fixed_notch).
   * - 100
     - A notch was counted when no bridge was free and was not counted again after a later bridge filled it, so the printed count could be too high.
     - low
     - The notches are counted once, after every bridge is placed.
     - ``a_bridge_that_fills_two_notches_leaves_none``.
   * - 101
     - A via added as a bridge gets a Metal1 stub only where one is clear of the tree's exclusive items, and a via without one breaks the via area rule without being counted.
     - low
     - Not fixed.
     - signoff/pending (review:via_bridge_stub).
   * - 102
     - A gap of zero area, between two shapes that meet corner to corner along one line, no longer needs filling.
     - low
     - Not fixed. No such pair is in dff_t's Metal1 or Metal2.
     - signoff/pending (review:zero_area_gap).
   * - 103
     - Tests were missing for two bridges of unequal cost in both listings, pads on both sides of a gate, the room with bounds as ``given_bounds`` leaves them and ``columns`` below the bound.
     - low
     - Those tests are added. A bridge refused beside another net's item, a via bridge with its stub, a notch with a fixed shape of the net and a gap that two bridges fill only together have no test.
     - signoff/pending (review:bridge_tests).
   * - 104
     - The README's ``columns`` row and its routing section did not describe the change, and the plan's routing section does not describe the bridge step.
     - low
     - The README describes both. The plan is not a project file and is not changed here.
     - signoff/pending (review:plan_bridges).

B_dfre_1
--------

B_dfre_1 is the first B cell. Its characterisation found the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 105
     - The slow-corner setup table of D rising stopped on ngspice's warning of a singular matrix at node n24, between the two off NMOS devices of the slave's steering NAND of mn, while the operating point was found again by gmin stepping.
     - medium
     - Every transient deck of ``iterflop char`` sets ``rshunt=1e15``. The table gave the same eight values with and without the shunt, and a log that says singular still fails the run.
     - The characterisation of B_dfre_1 at both corners in ``make``.

Liberty against a driven cell
-----------------------------

Benches that compare the shipped Liberty with fresh simulations found the cases below, and a review of the fix added the removal history of row 107.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 106
     - A_dfre_1's D fed the enable gate, loading 13 fF against Liberty's 1.65 fF, and kit-driven setup exceeded Liberty by 26 to 39 ps.
     - high
     - An input buffer on D, capacitance from the heaviest quiet state, and a capture pulse in every side state.
     - Capacitance and driven-setup bench rows.
   * - 107
     - Steps of 50 ps in slow ramps, unsettled recovery starts and probe-chosen clear states made hold, recovery and clear slew optimistic.
     - high
     - ``trtol=0.1``, two release histories, every side state at every point.
     - Bench rows, the Rust slow-hold test.
   * - 108
     - B_dfre_1's Q and Q_N each held the whole event energy, which OpenSTA adds twice.
     - medium
     - Q alone carries it, less rising outputs' CV squared.
     - Energy bench rows.
