# Sections of A_dfre_1

Written by `reports/sections.sh A_dfre_1 reports/a_dfre_1_sections.md` at commit 4aca855, which ran `iterflop layout A_dfre_1` once (35 s wall on this machine).

The layout failed with:

```
iterflop: layout A_dfre_1: routing model of section enable of A_dfre_1 at 27 sites is unsatisfiable (solver proved that no solution exists); infeasible core: D, DE, den, dm, sf; cuts they share: slot 2 at 1.635 um (DE, den); slot 3 at 2.145 um (D, den, sf)
```

Section order, trunks and cut tables (demand and capacity at every slot and gate) as the run printed them:

```
order enable, master flipped, slave flipped, clock flipped (384 orders and flips tried)
trunk clkn on Metal2 at y = 1.890 um (height 3) from x = 2.880 to 12.480 um, 21 block Metal2 tracks cut
trunk clkp on Metal2 at y = 2.730 um (height 5) from x = 3.360 to 12.000 um, 19 block Metal2 tracks cut
trunk m on Metal2 at y = 1.470 um (height 2) from x = 4.320 to 10.080 um, 13 block Metal2 tracks cut
trunk sf on Metal2 at y = 2.310 um (height 4) from x = 0.960 to 10.560 um, 21 block Metal2 tracks cut
trunk RESET_B on Metal2 at y = 1.050 um (height 1) from x = 4.800 to 7.680 um, 7 block Metal2 tracks cut
trunk dm on Metal2 at y = 3.150 um (height 6) from x = 1.440 to 4.800 um, 8 block Metal2 tracks cut
trunk Metal2 cuts 89 block tracks
section enable: cut, x um, demand, capacity (Metal1 + Metal2), nets
section enable: slot 0     0.615  0 12 (6 + 6) 
section enable: gate 0     0.870  0 12 (6 + 6) 
section enable: slot 1     1.125  1 13 (8 + 5) den
section enable: gate 1     1.380  1 13 (8 + 5) den
section enable: slot 2     1.635  3 13 (8 + 5) D den sf
section enable: gate 2     1.890  2 13 (8 + 5) D den
section enable: slot 3     2.145  3 13 (8 + 5) D den dm
section enable: gate 3     2.400  1 12 (8 + 4) D
section enable: slot 4     2.655  2 12 (8 + 4) D sf
section master: cut, x um, demand, capacity (Metal1 + Metal2), nets
section master: gate 4     2.910  0 11 (8 + 3) 
section master: slot 5     3.165  2 11 (8 + 3) dm p9
section master: gate 5     3.420  1 11 (8 + 3) p9
section master: slot 6     3.675  2 11 (8 + 3) mx p9
section master: gate 6     3.930  2 10 (8 + 2) mx p9
section master: slot 7     4.185  4 10 (8 + 2) dm mx n10 p9
section master: gate 7     4.440  3  9 (8 + 1) mx n10 p9
section master: slot 8     4.695  3  9 (8 + 1) mx n10 p9
section master: gate 8     4.950  1  7 (6 + 1) mx
section master: slot 9     5.205  1  7 (6 + 1) mx
section master: gate 9     5.460  1  8 (6 + 2) mx
section master: slot 10    5.715  2 10 (8 + 2) m mx
section master: gate 10    5.970  0  9 (7 + 2) 
section master: slot 11    6.225  1  9 (7 + 2) m
section slave: cut, x um, demand, capacity (Metal1 + Metal2), nets
section slave: gate 11    6.480  0  8 (6 + 2) 
section slave: slot 12    6.735  1  8 (6 + 2) p13
section slave: gate 12    6.990  1  8 (6 + 2) p13
section slave: slot 13    7.245  1  9 (7 + 2) p13
section slave: gate 13    7.500  1  9 (7 + 2) p13
section slave: slot 14    7.755  2 10 (8 + 2) n15 p13
section slave: gate 14    8.010  2 10 (8 + 2) n15 p13
section slave: slot 15    8.265  3 11 (8 + 3) m n15 p13
section slave: gate 15    8.520  1 11 (8 + 3) n15
section slave: slot 16    8.775  2 11 (8 + 3) n15 sx
section slave: gate 16    9.030  2 11 (8 + 3) n15 sx
section slave: slot 17    9.285  3 11 (8 + 3) m n15 sx
section slave: gate 17    9.540  1 11 (8 + 3) sx
section slave: slot 18    9.795  2  9 (6 + 3) sf sx
section slave: gate 18   10.050  0  9 (6 + 3) 
section slave: slot 19   10.305  0  9 (6 + 3) 
section slave: gate 19   10.560  0 10 (6 + 4) 
section slave: slot 20   10.815  1 12 (8 + 4) Q
section clock: cut, x um, demand, capacity (Metal1 + Metal2), nets
section clock: gate 20   11.070  0 13 (8 + 5) 
section clock: slot 21   11.325  1 11 (6 + 5) clkp
section clock: gate 21   11.580  0 11 (6 + 5) 
section clock: slot 22   11.835  0 11 (6 + 5) 
section clock: gate 22   12.090  0 11 (6 + 5) 
section clock: slot 23   12.345  1 13 (8 + 5) clkn
```

Section models:

```
section enable, first placement: 4 columns (48 variables, 128 constraints, deterministic time 0.00)
section master, first placement: 6 columns (105 variables, 328 constraints, deterministic time 0.03)
section clock, first placement: 2 columns (23 variables, 47 constraints, deterministic time 0.00)
section slave, first placement: 8 columns (142 variables, 467 constraints, deterministic time 0.91)
section enable, pulled placement: 4 columns (48 variables, 128 constraints, deterministic time 0.00)
section master, pulled placement: 6 columns (105 variables, 328 constraints, deterministic time 0.07)
section clock, pulled placement: 2 columns (23 variables, 47 constraints, deterministic time 0.00)
section slave, pulled placement: 8 columns (142 variables, 467 constraints, deterministic time 0.33)
routing model of section enable of A_dfre_1 at 27 sites: 4204 items, 5 nets, 4580 variables, 10566 constraints
iterflop: layout A_dfre_1: routing model of section enable of A_dfre_1 at 27 sites is unsatisfiable (solver proved that no solution exists); infeasible core: D, DE, den, dm, sf; cuts they share: slot 2 at 1.635 um (DE, den); slot 3 at 2.145 um (D, den, sf)
```
