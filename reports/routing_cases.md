# Test cell routing

Written by tests/cases/sweep.sh at commit 4d96fa0 on 8 cores with 8 layouts at once; rebuild with: tests/cases/sweep.sh reports/routing_cases.md

Each test cell was laid out at its committed width and at every width up to four sites more. A cell with finer Metal1 stops was also laid out at its committed width with stops at slots and gates alone, and a cell of twelve or more transistors without them was also laid out with them. Times are the solver's deterministic time, its CPU time over all workers, and the wall time of the whole layout while 8 layouts ran at once.

| Cell | Transistors | Sites | Stops | Result | Metal2 (um) | Vias | Channel poly (um) | Items | Variables | Constraints | Deterministic (s) | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_t | 6 | 5 | 3 | routed, feasible at the limit | 2.40 | 2 | 0.00 | 861 | 6392 | 25316 | 30.981 | 199.4 | 278 |
| a21oi_t | 6 | 6 | 3 | failed: routing model of a21oi_t at 6 sites is undecided at its solver limit | | | | 1078 | 9384 | 36872 | | | 168 |
| a21oi_t | 6 | 7 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1341 | 11883 | 48895 | 30.865 | 281.0 | 404 |
| a21oi_t | 6 | 8 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1410 | 12087 | 50239 | 30.179 | 263.5 | 367 |
| a21oi_t | 6 | 9 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1529 | 13161 | 51944 | 31.204 | 264.6 | 363 |
| a21oi_t | 6 | 5 | 1 | routed, optimal | 2.63 | 2 | 0.00 | 573 | 4028 | 10263 | 14.848 | 49.8 | 135 |
| and2_t | 6 | 5 | 3 | routed, feasible at the limit | 2.51 | 3 | 0.00 | 850 | 5020 | 19683 | 30.134 | 139.2 | 276 |
| and2_t | 6 | 6 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1065 | 6244 | 24785 | 30.222 | 141.1 | 256 |
| and2_t | 6 | 7 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1322 | 9623 | 39201 | 31.044 | 153.7 | 193 |
| and2_t | 6 | 8 | 3 | routed, feasible at the limit | 1.44 | 2 | 0.00 | 1379 | 9803 | 40244 | 30.093 | 97.3 | 187 |
| and2_t | 6 | 9 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1494 | 10529 | 40976 | 30.236 | 134.7 | 174 |
| and2_t | 6 | 5 | 1 | routed, feasible at the limit | 3.71 | 4 | 0.00 | 550 | 3172 | 8038 | 30.509 | 81.4 | 163 |
| inv_t | 2 | 3 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 246 | 758 | 1741 | 0.209 | 1.8 | 4 |
| inv_t | 2 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 293 | 932 | 2233 | 0.639 | 2.8 | 4 |
| inv_t | 2 | 5 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 402 | 1382 | 3101 | 0.440 | 2.6 | 4 |
| inv_t | 2 | 6 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 449 | 1568 | 3563 | 15.980 | 33.9 | 45 |
| inv_t | 2 | 7 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 558 | 2030 | 4375 | 19.296 | 43.1 | 57 |
| invw_t | 2 | 3 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 234 | 722 | 1645 | 0.103 | 1.6 | 3 |
| invw_t | 2 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 287 | 914 | 2177 | 0.195 | 1.9 | 3 |
| invw_t | 2 | 5 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 390 | 1346 | 2990 | 0.303 | 2.2 | 3 |
| invw_t | 2 | 6 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 443 | 1550 | 3504 | 0.609 | 3.1 | 4 |
| invw_t | 2 | 7 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 546 | 1994 | 4264 | 0.694 | 3.0 | 5 |
| lat_t | 16 | 15 | 1 | routed, feasible at the limit | 9.71 | 10 | 1.79 | 2145 | 17537 | 45480 | 60.184 | 242.0 | 346 |
| lat_t | 16 | 16 | 1 | routed, feasible at the limit | 7.92 | 9 | 0.00 | 2264 | 17864 | 46439 | 60.208 | 290.4 | 385 |
| lat_t | 16 | 17 | 1 | routed, feasible at the limit | 17.41 | 10 | 0.00 | 2382 | 18269 | 47862 | 60.913 | 138.8 | 161 |
| lat_t | 16 | 18 | 1 | routed, feasible at the limit | 8.87 | 8 | 1.15 | 2454 | 18701 | 48656 | 60.032 | 289.7 | 310 |
| lat_t | 16 | 19 | 1 | routed, feasible at the limit | 17.66 | 11 | 0.00 | 2570 | 18995 | 49441 | 90.043 | 204.9 | 228 |
| lat_t | 16 | 15 | 3 | failed: routing model of lat_t at 15 sites is undecided at its solver limit | | | | 3455 | 30185 | 126426 | | | 427 |
| mux2_t | 12 | 11 | 1 | routed, feasible at the limit | 13.34 | 10 | 0.00 | 1525 | 12338 | 32299 | 60.517 | 178.4 | 512 |
| mux2_t | 12 | 12 | 1 | routed, feasible at the limit | 9.85 | 9 | 0.00 | 1648 | 12491 | 32575 | 61.097 | 177.0 | 501 |
| mux2_t | 12 | 13 | 1 | routed, feasible at the limit | 9.01 | 9 | 0.00 | 1815 | 13883 | 36225 | 60.195 | 355.6 | 487 |
| mux2_t | 12 | 14 | 1 | failed: routing model of mux2_t at 14 sites is undecided at its solver limit | | | | 1888 | 14063 | 36771 | | | 293 |
| mux2_t | 12 | 15 | 1 | routed, feasible at the limit | 12.49 | 10 | 1.15 | 2005 | 14717 | 38591 | 60.547 | 156.3 | 229 |
| mux2_t | 12 | 11 | 3 | failed: routing model of mux2_t at 11 sites: the answer breaks a spacing rule between m1h_13_3 and pin_2_9_2 | | | | 2439 | 21023 | 87993 | | | 405 |
| nand2_t | 4 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 370 | 1602 | 3880 | 0.256 | 2.6 | 7 |
| nand2_t | 4 | 5 | 1 | routed, feasible at the limit | 1.32 | 2 | 0.00 | 534 | 3169 | 8038 | 20.026 | 54.2 | 123 |
| nand2_t | 4 | 6 | 1 | routed, feasible at the limit | 1.44 | 2 | 0.00 | 597 | 3490 | 9047 | 20.798 | 65.8 | 87 |
| nand2_t | 4 | 7 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 706 | 4384 | 10693 | 20.200 | 63.1 | 125 |
| nand2_t | 4 | 8 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 769 | 4726 | 11581 | 20.663 | 60.4 | 122 |
| nand3_t | 6 | 5 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 858 | 5185 | 20927 | 31.506 | 126.4 | 210 |
| nand3_t | 6 | 6 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1075 | 7892 | 31440 | 30.890 | 171.1 | 321 |
| nand3_t | 6 | 7 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1340 | 12204 | 50126 | 30.635 | 169.4 | 371 |
| nand3_t | 6 | 8 | 3 | failed: routing model of nand3_t at 8 sites is undecided at its solver limit | | | | 1409 | 12165 | 50246 | | | 132 |
| nand3_t | 6 | 9 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1528 | 13269 | 52134 | 30.008 | 91.1 | 119 |
| nand3_t | 6 | 5 | 1 | routed, feasible at the limit | 2.75 | 2 | 0.00 | 570 | 3289 | 8511 | 30.014 | 77.8 | 142 |
| nor2_t | 4 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 370 | 1602 | 3876 | 0.274 | 2.3 | 4 |
| nor2_t | 4 | 5 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 535 | 3226 | 8259 | 20.264 | 55.2 | 100 |
| nor2_t | 4 | 6 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 598 | 3505 | 9167 | 20.245 | 53.3 | 75 |
| nor2_t | 4 | 7 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 707 | 4408 | 10846 | 20.029 | 61.0 | 122 |
| nor2_t | 4 | 8 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 770 | 4459 | 11104 | 20.180 | 60.2 | 81 |
| o21ai_t | 6 | 5 | 3 | routed, optimal | 0.00 | 0 | 0.00 | 859 | 6386 | 25301 | 19.739 | 108.6 | 277 |
| o21ai_t | 6 | 6 | 3 | failed: routing model of o21ai_t at 6 sites is undecided at its solver limit | | | | 1078 | 9384 | 36880 | | | 162 |
| o21ai_t | 6 | 7 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1341 | 12069 | 49252 | 40.179 | 116.2 | 175 |
| o21ai_t | 6 | 8 | 3 | failed: routing model of o21ai_t at 8 sites is undecided at its solver limit | | | | 1410 | 12306 | 50710 | | | 156 |
| o21ai_t | 6 | 9 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1529 | 13548 | 53315 | 41.359 | 126.7 | 207 |
| o21ai_t | 6 | 5 | 1 | routed, optimal | 2.75 | 2 | 0.00 | 571 | 4022 | 10254 | 21.368 | 70.0 | 172 |
| xor2_t | 10 | 8 | 1 | routed, feasible at the limit | 3.71 | 4 | 1.15 | 961 | 6785 | 17983 | 32.900 | 157.3 | 230 |
| xor2_t | 10 | 9 | 1 | routed, feasible at the limit | 1.43 | 2 | 1.15 | 1124 | 8222 | 21915 | 30.510 | 163.1 | 222 |
| xor2_t | 10 | 10 | 1 | routed, feasible at the limit | 0.00 | 0 | 1.15 | 1241 | 9255 | 24295 | 31.069 | 143.1 | 287 |
| xor2_t | 10 | 11 | 1 | routed, feasible at the limit | 2.77 | 4 | 1.15 | 1406 | 11413 | 29726 | 30.086 | 112.0 | 226 |
| xor2_t | 10 | 12 | 1 | failed: routing model of xor2_t at 12 sites is undecided at its solver limit | | | | 1465 | 11368 | 29662 | | | 229 |
