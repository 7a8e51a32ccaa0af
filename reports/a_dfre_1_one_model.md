# A_dfre_1 in one routing model

A_dfre_1 does not route in one model yet. This report gives the runs that measured each change of the generator on it, and where its clashes sit.

Every run laid out A_dfre_1 from the seven stages of tests/cases/a_dfre_1_stages.toml (enable, master_gate, master, slave_gate, slave, output, clock) with a routing limit of 60 deterministic seconds, as

```
iterflop layout A_dfre_1 --source tests/cases/a_dfre_1_stages.toml --sites 32
```

at the commit named in each row, on two cores. The runs of the first two tables used the file before its `stage_order` line was added. Clashing items are the negotiated router's own count. The model's count of broken constraints is given where the commit printed it.

## Clashes after each change

| Change | Commit | Sites | Stage order | Clashing items | After the repair of that commit | Status |
|---|---|---|---|---|---|---|
| none | c232d0f | 32 | as listed | 103 | 83 broken constraints after the soft model | undecided |
| Metal2 on seven heights of its own | 887cefe | 32 | as listed | 43 | 35 broken constraints after the soft model | undecided |
| trunks on Metal2 only | 85f44f2 | 32 | as listed | not run, because a one-model route has no trunks and its grid is that of 887cefe | | |
| escapes for enclosed split gates (both transmission gates crossed) | c004594 | 32 | as listed | 34 | 29 broken constraints after the soft model | undecided |
| stage order chosen by the model | c1be659 | 32 | enable, output, slave, master_gate, slave_gate, master flipped, clock flipped | 47 | the soft model was undecided | undecided |
| stage order chosen by the model | c1be659 | 33 | the same | 58 | 52 broken constraints after the soft model | undecided |

The order model of c1be659 counted the nets between stages, and the one of 7852550 counts every cut between two columns. Both chose the same order for A_dfre_1, with a widest cut demand of 6 against 8 for the listed order.

## Stage orders

The model's order left more clashes than the listed one. Five orders were then forced on a copy of the generator at e32e247, and the negotiated route was run once for each at 32 sites. The model's own order is given beside them.

| Stage order | Clashing items | Summed net span (half pitches) |
|---|---|---|
| enable, master_gate, master, clock, slave_gate, slave, output | 14 | 234 |
| enable, master_gate, clock, master, slave_gate, slave, output | 25 | 226 |
| as listed (clock last) | 34 | 226 |
| enable, master_gate, master, slave_gate, clock, slave, output | 34 | 234 |
| the model's order | 47 | 208 |
| clock, enable, master_gate, master, slave_gate, slave, output | 54 | 228 |

The first and fourth orders have the same widest cut demand and summed span and leave 14 and 34 clashing items, so neither figure predicts the clashes. The order with the clock stage between master and slave is now committed as `stage_order` in tests/cases/a_dfre_1_stages.toml, and the runs below used it.

## Three-step solve

The same stages in that order, at 32 sites, at commit 9c5f8f7 of the three-step solve with its repair allowances:

| Step | Result |
|---|---|
| negotiated route | 14 broken constraints over 20 items (14 clashing items as the router counts them) |
| windows of 2 columns (1,792 items free) | no route at 9.71 of 9 deterministic s, 10,611 conflicts |
| windows of 4 columns (2,228 items free) | no route at 9.84 of 9 deterministic s, 14,015 conflicts |
| whole-cell window (2,771 items free, no objective) | no route at 25.44 of 24 deterministic s, 67,713 conflicts |
| result | undecided, 5 min 45 s wall on two cores |

At commit c5667b0 every solve runs one CP-SAT worker, because four interleaved workers did not repeat their answers. The stages are then placed differently (the same order, other columns), and the run of the same source at 32 sites gave:

| Step | Result |
|---|---|
| negotiated route | 33 broken constraints over 65 items (30 clashing items as the router counts them) |
| windows of 2 columns (2,650 items free) | no route at 18.00 of 18 deterministic s, 120,542 conflicts |
| whole-cell window (2,797 items free, no objective) | no route at 24.30 of 24 deterministic s, 357,314 conflicts |
| result | undecided, 6 min 21 s wall on one core |

Two longer solves of the whole model as commit 7852550 writes it, outside the generator, also gave no route: 300 deterministic s with the objective (1,417,791 conflicts) and 150 deterministic s without it (626,129 conflicts). With every net outside the clashing nets also fixed inside the windows, the 2- and 4-column windows were proved unsatisfiable in 5 and 3 deterministic s.

## Where the clashes sit

The 14 clashes of the run at 9c5f8f7 sit at three places, by the placement that the run printed:

- the CLK pin's access point beside the CLK gate (column 16) against the Metal1 of n7 from slot 15 (MN8 in column 14);
- RESET_B's gate pad in column 22 (MN14 and MP14) against a via of sx;
- Metal2 and a via of clkp against Metal2 and a via of m at slot 20, beside the slave input gate (MN11 and MP11, crossed, in column 20).
