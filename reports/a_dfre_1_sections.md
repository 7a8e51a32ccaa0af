# Sections of A_dfre_1

Written by `reports/sections.sh A_dfre_1 reports/a_dfre_1_sections.md` at commit f289209, which ran `iterflop layout A_dfre_1` once (266 s wall on this machine).

The layout failed with:

```
iterflop: layout A_dfre_1: routing model of section enable of A_dfre_1 at 27 sites is unsatisfiable (solver proved that no solution exists); infeasible core (minimal): D, dm, sf; cuts they share: slot 3 at 2.145 um (D, sf)
```

Section order, trunks and cut tables (demand and capacity at every slot and gate) as the run printed them:

```
order enable, slave, master, clock flipped (384 orders and flips tried)
trunk clkn on Metal2 at y = 1.355 um (track 2) from x = 4.800 to 12.480 um, 17 block Metal2 tracks cut
trunk clkp on Metal2 at y = 0.630 um (track 0) from x = 4.320 to 12.000 um, 17 block Metal2 tracks cut
trunk m on Metal1 at y = 1.710 um (track 3) from x = 4.695 to 10.815 um, 0 block Metal2 tracks cut
trunk sf on Metal1 at y = 2.070 um (track 4) from x = 1.635 to 6.480 um, 0 block Metal2 tracks cut
trunk RESET_B on Metal2 at y = 3.150 um (track 7) from x = 6.240 to 10.560 um, 10 block Metal2 tracks cut
trunk dm on Metal2 at y = 2.425 um (track 5) from x = 1.440 to 9.600 um, 18 block Metal2 tracks cut
trunk Metal2 cuts 62 block tracks
section enable: cut, x um, demand, capacity (Metal1 + Metal2), nets
section enable: slot 0     0.615  0 10 (6 + 4) 
section enable: gate 0     0.870  0 10 (6 + 4) 
section enable: slot 1     1.125  1 10 (7 + 3) den
section enable: gate 1     1.380  1 10 (7 + 3) den
section enable: slot 2     1.635  3 10 (7 + 3) D den sf
section enable: gate 2     1.890  2 10 (7 + 3) D den
section enable: slot 3     2.145  3 10 (7 + 3) D den dm
section enable: gate 3     2.400  1 10 (7 + 3) D
section enable: slot 4     2.655  2 10 (7 + 3) D sf
section slave: cut, x um, demand, capacity (Metal1 + Metal2), nets
section slave: gate 4     2.910  0 10 (7 + 3) 
section slave: slot 5     3.165  1  8 (5 + 3) Q
section slave: gate 5     3.420  0  8 (5 + 3) 
section slave: slot 6     3.675  0  8 (5 + 3) 
section slave: gate 6     3.930  0  7 (5 + 2) 
section slave: slot 7     4.185  2  9 (7 + 2) sf sx
section slave: gate 7     4.440  1  7 (6 + 1) sx
section slave: slot 8     4.695  3  7 (6 + 1) m p13 sx
section slave: gate 8     4.950  2  7 (6 + 1) p13 sx
section slave: slot 9     5.205  2  7 (6 + 1) p13 sx
section slave: gate 9     5.460  1  7 (6 + 1) p13
section slave: slot 10    5.715  3  7 (6 + 1) m n15 p13
section slave: gate 10    5.970  2  6 (6 + 0) n15 p13
section slave: slot 11    6.225  2  6 (6 + 0) n15 p13
section slave: gate 11    6.480  1  5 (5 + 0) p13
section slave: slot 12    6.735  1  4 (4 + 0) p13
section slave: gate 12    6.990  1  5 (5 + 0) p13
section slave: slot 13    7.245  1  6 (6 + 0) p13
section master: cut, x um, demand, capacity (Metal1 + Metal2), nets
section master: gate 13    7.500  0  6 (6 + 0) 
section master: slot 14    7.755  2  7 (7 + 0) dm p9
section master: gate 14    8.010  1  7 (7 + 0) p9
section master: slot 15    8.265  2  7 (7 + 0) mx p9
section master: gate 15    8.520  2  7 (7 + 0) mx p9
section master: slot 16    8.775  4  7 (7 + 0) dm mx n10 p9
section master: gate 16    9.030  3  7 (7 + 0) mx n10 p9
section master: slot 17    9.285  3  5 (5 + 0) mx n10 p9
section master: gate 17    9.540  1  5 (5 + 0) mx
section master: slot 18    9.795  1  5 (5 + 0) mx
section master: gate 18   10.050  1  5 (5 + 0) mx
section master: slot 19   10.305  2  7 (6 + 1) m mx
section master: gate 19   10.560  0  7 (6 + 1) 
section master: slot 20   10.815  1  7 (6 + 1) m
section clock: cut, x um, demand, capacity (Metal1 + Metal2), nets
section clock: gate 20   11.070  0  8 (6 + 2) 
section clock: slot 21   11.325  1  8 (6 + 2) clkp
section clock: gate 21   11.580  0  8 (6 + 2) 
section clock: slot 22   11.835  0  8 (6 + 2) 
section clock: gate 22   12.090  0  8 (6 + 2) 
section clock: slot 23   12.345  1 10 (8 + 2) clkn
```

Section models:

```
section enable, first placement: 4 columns (44 variables, 122 constraints, deterministic time 0.01)
section master, first placement: 6 columns (104 variables, 326 constraints, deterministic time 0.95)
section clock, first placement: 2 columns (23 variables, 47 constraints, deterministic time 0.00)
section slave, first placement: 8 columns (141 variables, 465 constraints, deterministic time 3.05)
section enable, pulled placement: 4 columns (44 variables, 122 constraints, deterministic time 0.01)
section master, pulled placement: 6 columns (104 variables, 326 constraints, deterministic time 1.10)
section clock, pulled placement: 2 columns (23 variables, 47 constraints, deterministic time 0.00)
section slave, pulled placement: 8 columns (141 variables, 465 constraints, deterministic time 3.00)
routing model of section enable of A_dfre_1 at 27 sites: 4219 items, 5 nets, 4193 variables, 9241 constraints
iterflop: layout A_dfre_1: routing model of section enable of A_dfre_1 at 27 sites is unsatisfiable (solver proved that no solution exists); infeasible core (minimal): D, dm, sf; cuts they share: slot 3 at 2.145 um (D, sf)
```
