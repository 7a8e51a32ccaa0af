# iter-flop

iter-flop is a flip-flop cell library for the IHP SG13G2 PDK. It contains two rival master-slave topologies. Topology A is a static transmission-gate flip-flop. Topology B is built from static gates and follows the series-gated ECL master-slave flip-flop of a binary-quinary counter, with a master that closes before the slave opens. Every cell is placed on the kit's 3.78 um CoreSite rows and abuts the kit's own cells in every flip.

The layouts are generated, not drawn. The `iterflop` tool reads a cell's CDL netlist and its layout source, writes placement and routing models with the kit's design rules as constraints, has OR-Tools (CP-SAT) solve them, and writes GDS and LEF from the answer. The cells are compared with sg13g2_stdcell, one cell against its nearest kit cell and in synthesis results of whole blocks.

## Cells

Asynchronous controls are active low, as in the kit. SCD is the scan data input and SCE the scan enable. Every cell captures on the rising edge of CLK. With DE low a cell holds its state, and with SCE high it loads SCD whatever DE is. The cells with set and reset are reset-dominant, so with SET_B and RESET_B both low, Q is low and Q_N is high.

| Cell | Function | Pins besides VDD and VSS | Release | Status |
|---|---|---|---|---|
| A_dfre_1 | enable, reset | CLK D DE RESET_B Q | 1 | layout, Liberty at both corners and Verilog model built |
| B_dfre_1 | enable, reset | CLK D DE RESET_B Q Q_N | 1 | layout, Liberty at both corners, Verilog model and race bench built |
| A_sdfre_1 | scan, enable, reset | CLK D DE SCD SCE RESET_B Q | 1 | not built yet |
| A_dfsr_1 | set, reset | CLK D SET_B RESET_B Q Q_N | 1 | not built yet |
| A_dfe_1 | enable | CLK D DE Q | 2 | not built yet |
| A_dfre_2 | enable, reset, double drive | CLK D DE RESET_B Q | 2 | not built yet |
| A_dfse_1 | enable, set | CLK D DE SET_B Q | 2 | not built yet |
| A_sdfre_2 | scan, enable, reset, double drive | CLK D DE SCD SCE RESET_B Q | 2 | not built yet |
| B_dfsr_1 | set, reset | CLK D SET_B RESET_B Q Q_N | 2 | not built yet |
| B_sdfre_1 | scan, enable, reset | CLK D DE SCD SCE RESET_B Q Q_N | 2 | not built yet |

## Setting up

On a fresh machine, run these two commands from the top of the repository:

```
make
make test
```

`make` builds the library. It first installs what the build needs: any missing Debian packages (python3-venv, and Debian's cargo where no Rust toolchain is set up for the current user), and a Python virtual environment in build/venv with the pinned solver packages of solver/requirements.txt. It then builds `iterflop`, lays out each cell into build/gds/ and build/lef/ and the test cells of tests/cases into build/cases/, all in parallel, and joins the cell LEF files into build/lef/iterflop.lef. Each cell has its own target (for example `make layout-A_dfre_1` or `make case-lat_t`). It then characterises every built cell and the kit's reference cells at both corners into build/lib/ (see Characterisation), and two test cells into build/cases/lib/. Installing Debian packages needs root.

`make test` builds the library in the same way and then runs the Rust tests, the ngspice function benches at the typical and slow corners, the Icarus Verilog model test, the model checks of the kit's reference cells (signoff/reference.toml with `--only logic,liberty,arcs`) and of two characterised test cells (signoff/cases_models.toml, the same checks), the sign-off of the test cells and the sign-off of the library on what was just built. The test cells have no block, and most have no Verilog or Liberty, so their configuration (signoff/cases.toml) is run with `--only drc,lvs,abutment,lef,pex,original`, and a whole run of it would fail logic, liberty, arcs and routed. The library's configuration is always run whole. It prints signoff/pending and fails when the sign-off fails. Every stage prints its elapsed time (for example `stage layout: 28 s`). A cell named in MISSED_LAYOUTS of the Makefile has a layout that does not build yet. `make` leaves it out, and `make test` tries it, reports the result as a listed miss and goes on, while its row in signoff/pending keeps the sign-off open.

Each test cell is held to the width of the kit's cell of the same function. `tests/cases/sweep.sh reports/routing_cases.md` lays out every test cell at its committed width and at every width up to four sites more, and writes the table of results. It is a designer's run of about half an hour on 8 cores and is not part of `make test`.

After a change to a layout or to the characteriser, run `make views` to copy the built LEF, Liberty and Verilog files into lef/, lib/ and verilog/, and commit them. The sign-off compares the committed files with the rebuilt ones, Liberty figures within 1% or 0.5 ps. `make tech` regenerates the row template and the rule table in tech/ from the kit, and the Rust tests compare the committed files with a fresh build.

## Layout sources

Each cell's layout source (cells/CELL/layout.toml) gives the committed width and the solver limits of its layout. `make` and CI lay the cell out once at that width.

| Key | Meaning |
|---|---|
| cell | the cell's name |
| sites | committed width in sites |
| pins | signal pins |
| placement_limit, routing_limit | deterministic time of each placement and routing solve |
| column_weight | placement cost of a gate column, against 30 for a crowded or split one |
| metal1_stops | 3 to add Metal1 stops at the thirds of every half pitch, 1 (the default) for slots and gates alone |
| [[stage]] | devices placed together, for a cell routed in one model; the stage order model orders and flips at most seven stages |
| stage_order | the stage order to build, each stage name once with " flipped" after a flipped stage, which takes the place of the model's order |
| section_order | the section order to build, written as stage_order, which takes the place of the trunk model's choice |
| [[section]] | devices placed and routed together, for a cell built from sections; an optional `share` is the part of the routing limit that its routing may use (the sections without one split what is left equally) |
| columns | in a [[stage]] or [[section]], the gate columns that it takes where it needs more than its counting bound, and no more (a group without them may take all that the others' bounds leave) |
| [[trunk]] | a net carried between sections on a horizontal Metal2 trunk (a `layer` other than Metal2 is refused) |

Stages are placed once each, then ordered and flipped as blocks so that the widest cut demand between two columns (the signal nets with terminals on both sides of the cut) is least, and among those orders the summed demand of all cuts is least. Each stage is then placed again with its nets pulled towards the stages that share them, and the stages are joined. Every run prints the chosen order and flips with the widest and summed cut demand, and the same figures for the listed order. A layout source that states `stage_order` is built in that order, and the run prints both.

A split column whose NMOS and PMOS join on the same signal net at both of its slots, such as an uncrossed transmission gate, leaves no room for its two gate pads between the joins. The placement model forbids such a column unless both gates have a channel partner (a gate of the same net in a neighbouring column of the same row) or one of its joins is lifted onto vertical Metal2 at a cost of 200; crossing the two devices so that neither slot joins costs nothing. The joined placement is checked again, every such column is printed with its escape (crossed, channel partners or lifted join), and a column without one is refused by name. The routing grid offers Metal2 at each lifted slot as well as on the block's Metal2 tracks; pins and trunks use the block tracks alone.

A cell of more than about 20 transistors is built from sections of latch size. Every net that meets two sections must have a trunk. The trunk model tries every order and flip of the sections, runs each trunk from the first to the last gate or diffusion of its net, and lays it on a Metal2 height, one block track past each end. Trunks lie on Metal2 only, because a Metal1 trunk would wall off every NMOS-to-PMOS join under it. At most seven trunks overlap at one x. Each pin keeps one block Metal2 track and one Metal1 track where its access pad clears every contact of another net and the block router's keep-out clears every trunk, which leaves room for five trunks beside a pin on a contact track (0.63 or 3.15 um), four on 0.995, 1.355, 2.425 or 2.785 um, and three on 1.71 or 2.07 um. The model keeps the narrowest plan, then the one whose trunks cut the fewest vertical Metal2 tracks of the block, or the order that `section_order` commits. Each section is then placed again with its joining nets pulled towards their other sections, in the same order, and the sections are routed one after another from the left, each in its own model with the trunks as terminals and the wires of the sections before it fixed. Every run prints the trunks with their heights, spans and the block tracks that they cut, and a cut table for each section. A section whose demand at a cut exceeds the tracks that the grid has free there is refused as unsatisfiable before any routing model is built.

`iterflop explore CELL` finds a cell's width, its section or stage columns and its order. It starts at the narrowest width that holds the counting bounds, with every joining net on a trunk, and counts width in columns. At each width it lays out the best few placements (`--placements`, 4 by default): the committed order first, then the best section orders of the trunk model or the best stage orders of the stage order model. Each placement is a separate `iterflop layout` run with its own layout source and run folder, `--jobs` of them at a time (4 by default), and each solve inside a run has one worker, so the runs and the outcome do not depend on the number of jobs. When no placement routes, the first section or stage that a run proves unsatisfiable, or else the first that a run leaves undecided, gets one column more than it holds. Explore adds no trunk beyond the joining nets, and `layout` refuses a trunk whose net lies in one section, because such a trunk only takes Metal2 heights and pin access from that section. In a cell placed in stages, the stage named is the one whose columns hold most of the clashing items of the negotiated route. Undecided placements are listed, and the search goes on. A run that fails for any other reason stops it.

A width that routes is committed only when every fault of the sign-off configuration (`--signoff`, signoff/iterflop.toml by default) whose build rebuilds the cell routes too. The fault's patch is applied to a copy of the rule table, the template and the cell folder that holds the candidate source, and the copy is laid out. An undecided or unsatisfiable copy is named, and the search widens. A fault that expects the layout to fail is not laid out. The search prints the whole layout source to commit (width, `section_order` or `stage_order`, the `columns` of each group and the trunks) and writes it to build/explore/CELL/commit.toml. It also names any fault patch that no longer applies to that source without fuzz. It stops with the word unsatisfiable only at the widest width (`--widest`, 8 sites past the first by default) and only when every placement there was proved unsatisfiable. `explore` is a designer's command, and `make` and CI build each cell once at its committed width.

| Option | Meaning |
|---|---|
| --sites N | first width, in sites (the narrowest that holds the counting bounds by default) |
| --widest N | last width, in sites |
| --placements N | placements laid out at each width |
| --jobs N | layouts run at once |
| --signoff FILE | sign-off configuration whose faults must also route |

The routing grid holds Metal1 on eight horizontal tracks and on verticals at every slot and gate, and Metal2 on the block's vertical tracks (0.48 um) and on seven horizontal heights of its own (0.63 to 3.15 um at 0.42 um, the least pitch of two Metal2 wires with via pads, 0.41 um, spread over the band of the Metal1 tracks). A via off a Metal1 track stands on a Metal1 strap from the nearest track, and its Metal2 pad lies along x or along y.

Two items of one net closer than a spacing rule form a notch, which is legal only with an item that fills it. Two items whose shapes touch count as one piece only where their own shapes fill every such gap between them, so two gate pads of one gate that meet through a poly line but stand 0.06 um apart elsewhere still need a filler. The negotiated route keeps apart two items of one net that no item of the net can fill between, and after the negotiation it gives each notch of a net the cheapest free item that fills it. Its step line prints the notches left without one.

A cell or section is routed in three steps. First, the negotiated route is checked against every constraint of the routing model, and a clash is any constraint that it breaks. Second, where clashes remain, the route is repaired in windows: one model, without objective, with every item outside the windows around all clashes fixed to the route, two columns either side of each clash, then four, then eight, for as long as something outside stays fixed, and last the whole cell. A window without a route only widens. An unsatisfiable whole-cell window proves that no route exists, and a solve of one assumption a net then names the nets of its core. An undecided one ends the layout as undecided. Third, the whole model shortens the legal route once, and its answer is final. The narrow windows share 0.3 of the cell's routing limit, the whole-cell window has 0.4 and the last step, or the core solve, 0.3. Every solve runs one CP-SAT worker, which repeats its answer where four interleaved workers did not, holds no assumptions and builds no linear relaxation, because on A_dfre_1 the relaxations took the whole limit. Every solve prints its conflicts, branches, deterministic time and the time of its first solution, and every layout prints the step that found the first legal route, when within that step's allowance, and the routing time used. Each committed routing limit gives that step at least twice the time it took (reports/routing_margin.md).

## Characterisation

`iterflop char CELL CORNER` characterises one cell at one corner of signoff/iterflop.limits.toml with ngspice and the kit's device models, and writes the cell's Liberty group to build/char/CORNER/CELL.lib. It simulates build/extracted/CELL.spice, the netlist that `signoff extract` writes and that the sign-off simulates again (`--netlist FILE` takes another, such as a CDL schematic). An own cell's function comes from cells/CELL/function.toml (inputs, the Liberty function of each output and the `ff` group). A kit cell's pins and function come from the kit's Liberty file of that corner, whose tables are never read. `iterflop liberty CORNER --name LIBRARY --out FILE CELL.lib ...` joins cell groups into a library under one header.

The library header follows the kit's Liberty: ns, pF, pJ and pW, delays between 50% points, slews between 20% and 80%, and a straight-ramp driver whose full ramp is the slew divided by 0.6. Each cell holds the following tables.

| Group | Index | Method |
|---|---|---|
| clock-to-output, clear-to-output and combinational delay and slew | 5 input slews by 5 loads | one transient per point and side state, at `reltol=1e-4`, and at each point the slowest delay and the slowest slew of all side states |
| output internal energy | 5 by 5, with the delay | supply energy over the switching phase, less leakage and the CV squared of each load that an output charges, as the mean of the side states; a flip-flop's first output alone carries it |
| setup and hold of every data pin, recovery and removal of the clear | 2 by 2, data slew by clock slew at the index ends | bisection at `reltol=1e-3` and `trtol=0.1` |
| minimum pulse width of the clock (high and low) and the clear | 2 clock slews at the index ends | bisection at `reltol=1e-3` and `trtol=0.1` |
| input capacitance and input internal energy | 5 input slews | charge from the pin's source over the swing, and supply energy, in the state where the pin loads most of those where no output moves |
| leakage | every input state and stored state | operating point of all states in one netlist, started from each state's settled node voltages |

The index slews are 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns and the loads 0.001, 0.0234, 0.0648, 0.18 and 0.3 pF. Every transient deck sets `rshunt=1e15`, because a node between two off devices of a NAND stack left B_dfre_1's operating point singular at the slow corner, and a log that says singular fails the run. The shunt carries about 1 fA, and the setup table where the warning appeared gave the same eight values with and without it. Each table is one ngspice process with one thread and its own folder under build/char/run/, and as many processes run at once as there are cores (`--jobs N` sets fewer). Its `.control` block loads the models once and steps the points, side states and bisection trials with `alterparam` and `reset`. A bisection's first point starts from a bracket whose low end must fail and whose high end must pass, and takes at least 10 steps. Each later point starts from its neighbour's result with a bracket of a quarter of the ramps' move plus 0.1 ns either side, kept inside the first bracket, checks both ends and takes at least 6 steps, and falls back to the first bracket where the ends do not hold. A wide bracket takes more steps, at most 16, until one step is within 2 ps (4 ps at the slow corner), because the neighbours of a 2 by 2 table lie 4.15 ns of ramp apart. A pulse narrower than its ramp is a triangle that does not reach the other rail, and its width is taken between its two crossings of the middle. The table gives the passing end. A constraint trial passes when the output settles within 10% of the expected rail by a fixed time after the clock and, where it starts at that rail, never crosses the middle. Every side state of an arc gets its own table over all 25 points, and each point of the Liberty takes the slowest delay and the slowest slew over the side states, because the slowest state differs from point to point (A_dfre_1's slowest clear slew and its slowest clear delay come from different states at the middle loads).

Each input is toggled at the smallest slew in every state of the other inputs and the stored value in which its toggle moves no output, and the state with the largest capacitance is then run at every slew for the capacitance and the energy table. States within 0.5% of the largest count as equal and the first of them is taken, with the other inputs counted up from all low in the order of the cell's inputs and state 0 before state 1, because equivalent states differ by up to 0.3% from run to run and a pick by that noise gave B_dfre_1's D an energy of 25 fJ at one corner and 50 fJ at the other. B_dfre_1's D and DE and A_dfre_1's DE load more in the states where the gate that they drive has an output that moves, by up to 1.5 times for B_dfre_1's D.

Recovery and removal are searched from two histories of the clear and the greater figure is taken. In one the clear is held from time 0 with every input at its trial level, so the transient starts from the settled operating point, which needs the earliest release. In the other a stored 1 is cleared 2.1 ns (4.2 ns at the slow corner) before the trial, which needs the latest removal. Every other search and every delay starts from the start-up sequence, in which the clear is released and a capture pulse stores the side state's value, as in a register that runs. Started from the clear alone, A_dfre_1's setup of D rising at 18.6 ps slews was 192.5 ps at the typical corner against 213.7 ps with the pulse (two runs of `make`, without and with it), and the bench of D driven by a kit buffer found 219.7 ps.

Constraint trials set `trtol=0.1`. With ngspice's default truncation tolerance the step grew to its 50 ps limit inside the 2.5074 ns ramps, and A_dfre_1's hold of D rising moved by 24 ps. With 0.1 the boundaries of the constraint decks in reports/constraint_step.md lie within one search step of the same decks run with a 2 ps largest step, at 1.7 times the run time of A_dfre_1's typical hold deck, and a Rust test holds the hold of D rising of the kit's sg13g2_dfrbpq_1 schematic at 2.5074 ns slews to a 3 ps run.

A flip-flop's outputs all follow the stored value, so every event switches all of them, and a power tool such as OpenSTA adds the internal power of each output that switches (it ignores `equal_or_opposite_output`). The first output (Q) therefore carries the energy of each event, less the CV squared of the other outputs' loads that rise, and the other outputs hold no internal_power group of their own. A failed measure, an ngspice error, a results line that does not parse, a bracket that does not hold or a missing value stops the run with a non-zero exit.

`make` characterises the kit's sg13g2_dfrbpq_1 and sg13g2_mux2_1 in the same way into build/lib/reference_CORNER.lib, from their `signoff extract` netlists, so that every comparison with the kit is made with the same method. The kit's own Liberty is not like for like, because its clock energy includes the load's CV squared and its clock-to-Q differs from ngspice on the extracted cell by about 12%. `make test` runs the sign-off's logic, liberty and arcs checks on these reference libraries and their Verilog models.

`make` also characterises the test cells mux2_t and nand2_t from their generated layouts into build/cases/lib/, with their functions in tests/cases/CELL/function.toml and their areas from their LEF files, and `make test` runs the same three checks on them. They prove the same path from the generator's GDS through `signoff extract`, `iterflop char` and `iterflop verilog` to the sign-off on cells other than A_dfre_1.

`iterflop verilog CELL --out FILE [--lib LIBERTY]` writes a cell's Verilog model. Each function becomes a user-defined primitive, so that an unknown input that cannot change the result leaves the output known (A_dfre_1 with DE unknown and D equal to Q keeps Q), and a failed timing check sets the state to x. With `--lib`, the specify block takes each path delay from the typical Liberty at the smallest slew and 23.4 fF, setup and hold as the greater of the rising and falling constraint at the smallest slews, and recovery, removal and pulse widths in the same way. `make` writes build/verilog/CELL.v for every cell, with a specify block once the cell has a Liberty, and `make views` copies it into verilog/, where the sign-off compares it with the rebuilt one.

### Re-simulation benches

The sign-off configuration carries benches of its own that simulate figures of the committed Liberty again on the netlists that `signoff extract` writes, in ways that the characteriser does not use. benches/liberty_check.py writes and runs their ngspice decks, and `signoff` runs each bench once per corner in its own folder. To run one while you work, use `signoff sim signoff/iterflop.toml hold_a --corner typ_1p20V_25C`. Each bench prints the simulated and the Liberty value of every figure as well as the figure that its row judges.

| Bench | Cell | Figure |
|---|---|---|
| cap_a, cap_b | A_dfre_1, B_dfre_1 | rising and falling capacitance of every input, as charge from an 18.6 ps ramp over the swing, in every state of the other inputs and the stored value in which the pin moves no output, the greatest against rise_capacitance and fall_capacitance |
| setup_driven_a | A_dfre_1 | setup of D rising and falling with D driven by the kit's sg13g2_buf_1 on a supply of its own (96.6 ps input ramp, 18.6 ps clock, DE and RESET_B high, 4 fF on Q), from the pin's own middle crossing, against the setup table at the pin's own slew |
| hold_a | A_dfre_1 | hold of D rising at data and clock slews of 2.5074 ns |
| release_a, release_b | A_dfre_1, B_dfre_1 | recovery and removal of RESET_B after a reset held from the operating point, at every point of the table for A_dfre_1 and at the 18.6 ps RESET_B slew for B_dfre_1 |
| clear_slew_a | A_dfre_1 | transition of Q after RESET_B falls, in every level of CLK, D and DE, at RESET_B slews of 18.6, 329.4 and 2507.4 ps and loads of 23.4 and 64.8 fF |
| energy_b | B_dfre_1 | supply energy of a capture of 1 with the clock low, and of a clear from 1 as the mean over every level of CLK, D and DE as the characteriser takes it (18.6 ps slews, 1 fF on each output), less leakage and the CV squared of every output load that rises, against the sum of both outputs' internal power tables for that event |

A time is judged by its error in units of its tolerance, (simulated - Liberty) / max(2 ps, 5% of the simulated value). A setup, hold, recovery or removal row allows at most 1, because only an optimistic table lets a path pass that fails, and a slew row allows -1 to 1. A capacitance or an energy is judged by the ratio of the simulated to the Liberty value, which must lie between 0.95 and 1.05. Where a figure is the greatest over side states, every state's own value is printed too.

Every state or trial of a bench is an instance of the cell with sources of its own, and the instances of one step share a deck. A flip-flop is first cleared, released and clocked with data that load the stored value wanted, and its inputs reach their levels by 3 ns (6 ns at the slow corner). The recovery and removal trials start instead with RESET_B low, CLK low and D and DE at their levels from time 0. Inputs are straight ramps whose full length is the slew divided by 0.6. A constraint is bisected in all its side states side by side, one deck for each step, from a bracket whose low end must fail and high end pass, until the bracket is narrower than 1 ps, and the figure is the passing end. A trial passes by the characteriser's rule. The constraint and slew decks take a largest time step of 5 ps, because with it the hold of D rising at 2.5074 ns slews equals that of 2 ps and 1 ps steps to within the bisection's resolution at both corners. The capacitance and energy benches take their charges from integrator nodes, which the solver integrates with the circuit's own formula, so a step of 10 ps serves them.

A failed ngspice run, a measure that does not trigger, a results line that does not parse, a missing Liberty table, an output that moves where it must not or a bracket that does not hold stops a bench with a non-zero exit, and its rows then fail. tests/liberty_check_test.py, which `make test` runs, checks each kind of figure against a hand calculation on an ideal flip-flop built from switches.

## Tools

The kit must be installed under $PDK_ROOT. The following tools must be on your PATH:

| Tool | Used for |
|---|---|
| signoff | the library's sign-off with the kit's DRC and LVS decks |
| ngspice | function benches and characterisation |
| Magic and netgen | extraction and LVS within the sign-off |
| KLayout | DRC within the sign-off |
| Icarus Verilog | the model test |
| Rust (cargo) | building `iterflop` |
| Python 3 with venv | the solver runner and its z3-solver and ortools packages |

The library is signed off by `signoff run signoff/iterflop.toml`, which `make test` runs. Only a last line of SIGNOFF PASS is signed off. A run whose failures are all listed in signoff/pending ends with SIGNOFF OPEN, which lets `make test` pass but is not a sign-off. Each row of signoff/pending gives the open item and its reason.

## Taps

The cells are tapless. They rely on the substrate and well ties that every kit cell carries under its rails, fill cells included. sg13g2_fill_1 is the library's tap cell. When you place the cells in a block, insert sg13g2_fill_1 every 36 um in every row (with OpenROAD's `tapcell`, for example). This keeps every diffusion within 18 um of a tie, inside the 20 um that the kit's latch-up rules LU.a and LU.b allow.

## Repository

| Path | Contents |
|---|---|
| Makefile | the build, the tests and the sign-off |
| Cargo.toml, src/ | the `iterflop` tool |
| solver/ | the solver runner and its pinned packages |
| tech/ | row template and rule table, generated from the kit |
| cells/CELL/ | CDL netlist and layout source of each cell |
| lef/, lib/, verilog/ | committed views |
| benches/ | ngspice benches |
| blocks/ | RTL, benches, flow configuration and SDC of the test blocks |
| signoff/ | sign-off configuration, locked limits and the pending list |
| reports/ | study reports |
| doc/ | design review and datasheets |
| tests/ | test inputs, fixtures and fault patches |
| .ci/run | installs what CI uses and runs `make test` |

## Results

A_dfre_1 has 36 transistors (sg13_lv devices at 1.2 V, L = 0.13 um). D drives an input buffer of two inverters (0.42 and 0.64 um, then 0.74 and 1.12 um), whose output feeds the enable transmission gate, so D loads one gate in every state. Its schematic passes the function testbench at both corners. The table gives the clock-to-Q delay from CLK at 50% to Q at 50%, with 80 ps input ramps and 4 fF on Q, as printed by `benches/run_function.sh typ` and `benches/run_function.sh slow`.

| Corner | CLK to Q rising | CLK to Q falling |
|---|---|---|
| typ_1p20V_25C | 186.1 ps | 183.4 ps |
| slow_1p08V_125C | 291.0 ps | 282.9 ps |

These are schematic figures without parasitics.

The library's Liberty comes from the extracted layouts. The table gives A_dfre_1's and B_dfre_1's figures from lib/iterflop_CORNER.lib beside the kit's sg13g2_dfrbpq_1 from build/lib/reference_CORNER.lib, both written by `make` from `signoff extract` netlists and summarised by `python3 reports/char_summary.py`, with the same points as the schematic table below. The kit's pair of sg13g2_dfrbpq_1 and sg13g2_mux2_1 takes 67.1 um2 (37 sites). The figures are those of the commit that holds this README, from `make`.

| Corner | Cell (extracted) | Area | Clock-to-Q | Setup D | Hold D | CLK capacitance | Clock energy |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | A_dfre_1 | 68.9 um2 | 398.7 ps | 213.7 ps | -123.7 ps | 2.5 fF | 32.2 fJ |
| typ_1p20V_25C | sg13g2_dfrbpq_1 | 49.0 um2 | 232.7 ps | 118.6 ps | -86.1 ps | 3.3 fF | 22.0 fJ |
| slow_1p08V_125C | A_dfre_1 | 68.9 um2 | 627.6 ps | 356.6 ps | -205.9 ps | 2.4 fF | 26.0 fJ |
| slow_1p08V_125C | sg13g2_dfrbpq_1 | 49.0 um2 | 357.1 ps | 193.5 ps | -141.6 ps | 3.2 fF | 17.8 fJ |
| typ_1p20V_25C | B_dfre_1 | 101.6 um2 | 425.6 ps | 292.5 ps | -185.0 ps | 5.2 fF | 49.4 fJ |
| slow_1p08V_125C | B_dfre_1 | 101.6 um2 | 662.0 ps | 482.7 ps | -302.3 ps | 5.0 fF | 39.9 fJ |

After extraction A_dfre_1's clock-to-Q at the typical corner is about 94 ps longer than its schematic's (304.8 ps) and its clock energy 17.0 fJ higher, while the kit's extracted cell stays within 12 ps and 3 fJ of its schematic. The layout carries 58.8 um of Metal2, because the mux output dm runs from the enable stage at one end of the cell to master_gate near the other, and the clock nets run from the clock stage at that end back to the slave stage.

B_dfre_1 has 64 transistors against A_dfre_1's 36. It is 47% larger, its clock-to-Q is 27 ps longer at the typical corner, its setup time of D is 79 ps longer, its CLK capacitance is twice A_dfre_1's and its clock energy 1.5 times. The setup time is long because D passes the enable select, an inverter and the master's steering NAND and cross-coupled pair before the master closes. What B_dfre_1 buys is a race margin that is positive at both edges, both corners and every clock slew of the index (see Race margin), where A_dfre_1's clock inverters overlap by 70 to 255 ps. Its schematic passes its own function testbench at both corners (benches/b_dfre_1_function.sp, run by `benches/run_function.sh typ B_dfre_1` and `slow`), which also checks Q_N and clocks the cell with RESET_B held low.

### Race margin

benches/race.sp measures B_dfre_1's race margin and benches/race_a.sp A_dfre_1's, at each clock edge and at the smallest and largest clock slew of the Liberty index. At the rising edge the margin runs from the master's isolating device turning off to the slave's passing device turning on, and at the falling edge from the slave's passing device off to the master's isolating device on, each at the 50% point of its gate voltage. Negative is overlap. The sign-off holds B_dfre_1's four figures to at least 0 ps at both corners, and prints A_dfre_1's as stretch rows. The table gives the figures of `signoff sim signoff/iterflop.toml race` and `race_a` on the extracted netlists, in ps.

| Corner | Cell | Rising, 18.6 ps | Falling, 18.6 ps | Rising, 2.5074 ns | Falling, 2.5074 ns |
|---|---|---|---|---|---|
| typ_1p20V_25C | B_dfre_1 | 40.8 | 138.6 | 327.2 | 557.7 |
| slow_1p08V_125C | B_dfre_1 | 66.8 | 221.5 | 350.7 | 675.8 |
| typ_1p20V_25C | A_dfre_1 | -71.5 | -70.4 | -174.2 | -160.5 |
| slow_1p08V_125C | A_dfre_1 | -113.1 | -115.0 | -254.6 | -237.9 |

B_dfre_1 keeps its master closed before its slave opens in two ways. Its master receiver is a NOR of CLK and the slave's enable, so the master opens only once the slave has closed, and the slave's enable comes from CLK through two inverters against the master's one. The two receivers also switch at different points (0.636 V for the slave's, 0.535 V for the master's at the typical corner), so the margin grows with the clock's transition time. A_dfre_1 makes clkn and clkp with two inverters, and both transmission gates overlap for the delay between them. The hand calculation in benches/race.sp gives 352 ps for B_dfre_1's rising edge at the largest slew from the two switching points and the clock slope alone, 7% above the extracted figure.

`iterflop char` has characterised the schematic of A_dfre_1 beside the kit's sg13g2_dfrbpq_1, its nearest kit cell without the enable, on both cells' schematics, so that the comparison is like for like. The table gives figures from reports/characterisation.md, written by `reports/characterisation.sh`, which names its commit. Clock-to-Q is the greater of rise and fall at a 96.6 ps input slew and 23.4 fF. Setup and hold of D are taken at 18.6 ps slews. Clock energy is the rise plus fall energy of CLK while Q holds.

| Corner | Cell (schematic) | Clock-to-Q | Setup D | Hold D | CLK capacitance | Clock energy |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | A_dfre_1 | 304.8 ps | 147.4 ps | -92.4 ps | 2.8 fF | 15.2 fJ |
| typ_1p20V_25C | sg13g2_dfrbpq_1 | 244.9 ps | 94.9 ps | -57.4 ps | 3.7 fF | 19.7 fJ |
| slow_1p08V_125C | A_dfre_1 | 468.7 ps | 245.4 ps | -151.5 ps | 2.7 fF | 12.1 fJ |
| slow_1p08V_125C | sg13g2_dfrbpq_1 | 365.6 ps | 158.9 ps | -89.7 ps | 3.5 fF | 15.7 fJ |

A_dfre_1 holds the enable mux that the kit's pair places in a separate sg13g2_mux2_1 (18.1 um2 and a worst delay of 232 ps at the same point). Its schematic clock-to-Q is about 25% longer than the kit's, because its output inverter (0.64 um NMOS, 0.74 um PMOS) is narrower than the kit's (0.74 um, 1.12 um). Its setup of D is 52 ps longer than the kit's, because D passes the input buffer and then the enable and master transmission gates before the master's NAND, where the kit's D drives the NAND of its reset directly. The figures of its extracted 38-site layout are in the table of extracted cells above.

A_dfre_1 is laid out in one model from seven stages (enable with the input buffer, master_gate, master, slave_gate, slave, output and clock) at 38 sites, 68.9 um2. The stage order is enable, slave, output flipped, slave_gate, master, master_gate and clock, and each stage takes the columns that the layout source gives it. The kit builds the same function from sg13g2_dfrbpq_1 (27 sites) and sg13g2_mux2_1 (10 sites), 37 sites in all. The width, the columns and the order come from a screen of stage placements (reports/explore_runs.md, run 9), and the layout took 111 s on one core (`taskset -c 7 make layout-A_dfre_1`). reports/a_dfre_1_one_model.md and reports/a_dfre_1_sections.md keep the earlier attempts in seven stages and in four sections, which did not route.

B_dfre_1 is laid out in one model from seven stages (enable, master_steering, master_pair, clock, slave_steering, slave_pair and output) at 56 sites, 101.6 um2, in the stage order that the order model chooses, with the columns that its layout source gives each stage. That width was the first tried, and it routed from a negotiated route that breaks no constraint. No narrower width has been tried. The kit builds the same function with Q_N from sg13g2_dfrbp_1 (29 sites) and sg13g2_mux2_1, 39 sites in all. The layout took 435 s on one core beside other runs and 370 s under `taskset -c 0,1`, against the 4 minutes on one core that the plan allows each cell.

The router is proved on the test cells of tests/cases, each held to the width of the kit's cell of the same function where it reaches it. They are laid out by `make` and pass drc, lvs, abutment, lef, pex and original in `make test`. reports/routing_margin.md gives each cell's first-route margin and routing time, from `reports/routing_margin.sh`, and reports/routing_cases.md each cell's width, Metal2, model size and solver time at every width up to four sites more, from `tests/cases/sweep.sh`. dff_t, A_dfre_1 without its enable mux, routes at 30 sites, 3 more than sg13g2_dfrbpq_1, with the stage columns and order that `iterflop explore` found. lats_t is lat_t's latch built in two sections joined by trunks, at 16 sites.
