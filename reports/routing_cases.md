# Test cell routing

Written by tests/cases/sweep.sh at commit f289209 on 5 cores with 5 layouts at once; rebuild with: tests/cases/sweep.sh reports/routing_cases.md

Each test cell was laid out at its committed width and at every width up to four sites more. A cell with finer Metal1 stops was also laid out at its committed width with stops at slots and gates alone, and a cell of twelve or more transistors without them was also laid out with them. Times are the solver's deterministic time, its CPU time over all workers, and the wall time of the whole layout while 5 layouts ran at once.

| Cell | Transistors | Sites | Stops | Result | Metal2 (um) | Vias | Channel poly (um) | Items | Variables | Constraints | Deterministic (s) | CPU (s) | Wall (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a21oi_t | 6 | 5 | 3 | routed, feasible at the limit | 2.40 | 2 | 0.00 | 861 | 6392 | 25316 | 30.981 | 165.7 | 167 |
| a21oi_t | 6 | 6 | 3 | failed: routing model of a21oi_t at 6 sites is undecided at its solver limit | | | | 1078 | 9384 | 36872 | | | 105 |
| a21oi_t | 6 | 7 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1341 | 11883 | 48895 | 30.865 | 236.4 | 239 |
| a21oi_t | 6 | 8 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1410 | 12087 | 50239 | 30.179 | 232.9 | 236 |
| a21oi_t | 6 | 9 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1529 | 13161 | 51944 | 31.204 | 223.0 | 226 |
| a21oi_t | 6 | 5 | 1 | routed, optimal | 2.63 | 2 | 0.00 | 573 | 4028 | 10263 | 14.848 | 47.7 | 91 |
| and2_t | 6 | 5 | 3 | routed, feasible at the limit | 2.51 | 3 | 0.00 | 850 | 5020 | 19683 | 30.134 | 119.9 | 189 |
| and2_t | 6 | 6 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1065 | 6244 | 24785 | 30.222 | 125.1 | 178 |
| and2_t | 6 | 7 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1322 | 9623 | 39201 | 31.044 | 146.5 | 149 |
| and2_t | 6 | 8 | 3 | routed, feasible at the limit | 1.44 | 2 | 0.00 | 1379 | 9803 | 40244 | 30.093 | 94.3 | 149 |
| and2_t | 6 | 9 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1494 | 10529 | 40976 | 30.236 | 129.7 | 132 |
| and2_t | 6 | 5 | 1 | routed, feasible at the limit | 3.71 | 4 | 0.00 | 550 | 3172 | 8038 | 30.509 | 79.6 | 153 |
| inv_t | 2 | 3 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 246 | 758 | 1741 | 0.209 | 1.7 | 3 |
| inv_t | 2 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 293 | 932 | 2233 | 0.639 | 2.9 | 3 |
| inv_t | 2 | 5 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 402 | 1382 | 3101 | 0.440 | 2.7 | 3 |
| inv_t | 2 | 6 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 449 | 1568 | 3563 | 15.980 | 38.2 | 46 |
| inv_t | 2 | 7 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 558 | 2030 | 4375 | 19.296 | 49.1 | 63 |
| invw_t | 2 | 3 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 234 | 722 | 1645 | 0.103 | 1.2 | 3 |
| invw_t | 2 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 287 | 914 | 2177 | 0.195 | 1.8 | 2 |
| invw_t | 2 | 5 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 390 | 1346 | 2990 | 0.303 | 2.0 | 3 |
| invw_t | 2 | 6 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 443 | 1550 | 3504 | 0.609 | 2.7 | 3 |
| invw_t | 2 | 7 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 546 | 1994 | 4264 | 0.694 | 3.2 | 4 |
| lat_t | 16 | 15 | 1 | routed, feasible at the limit | 7.79 | 8 | 1.15 | 2145 | 17564 | 45582 | 60.146 | 353.2 | 548 |
| lat_t | 16 | 16 | 1 | routed, feasible at the limit | 13.91 | 14 | 0.00 | 2264 | 17891 | 46544 | 60.300 | 237.0 | 405 |
| lat_t | 16 | 17 | 1 | routed, feasible at the limit | 16.05 | 11 | 0.00 | 2382 | 18287 | 47958 | 66.304 | 131.9 | 238 |
| lat_t | 16 | 18 | 1 | routed, feasible at the limit | 5.52 | 8 | 1.15 | 2454 | 18728 | 48761 | 60.004 | 291.8 | 476 |
| lat_t | 16 | 19 | 1 | routed, feasible at the limit | 16.05 | 11 | 0.00 | 2570 | 18962 | 49328 | 74.687 | 148.0 | 254 |
| lat_t | 16 | 15 | 3 | failed: routing model of lat_t at 15 sites is undecided at its solver limit | | | | 3455 | 30230 | 126824 | | | 346 |
| mux2_t | 12 | 11 | 1 | routed, feasible at the limit | 13.34 | 10 | 0.00 | 1525 | 12338 | 32299 | 60.517 | 151.0 | 369 |
| mux2_t | 12 | 12 | 1 | routed, feasible at the limit | 9.85 | 9 | 0.00 | 1648 | 12491 | 32575 | 61.097 | 162.5 | 363 |
| mux2_t | 12 | 13 | 1 | routed, feasible at the limit | 9.01 | 9 | 0.00 | 1815 | 13883 | 36225 | 60.195 | 327.7 | 363 |
| mux2_t | 12 | 14 | 1 | failed: routing model of mux2_t at 14 sites is undecided at its solver limit | | | | 1888 | 14063 | 36771 | | | 226 |
| mux2_t | 12 | 15 | 1 | routed, feasible at the limit | 12.49 | 10 | 1.15 | 2005 | 14717 | 38591 | 60.547 | 142.0 | 169 |
| mux2_t | 12 | 11 | 3 | routed, feasible at the limit | 11.29 | 8 | 0.00 | 2439 | 21023 | 87993 | 60.600 | 162.1 | 328 |
| nand2_t | 4 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 370 | 1602 | 3880 | 0.256 | 1.8 | 5 |
| nand2_t | 4 | 5 | 1 | routed, feasible at the limit | 1.32 | 2 | 0.00 | 534 | 3169 | 8038 | 20.026 | 57.3 | 98 |
| nand2_t | 4 | 6 | 1 | routed, feasible at the limit | 1.44 | 2 | 0.00 | 597 | 3490 | 9047 | 20.798 | 67.4 | 69 |
| nand2_t | 4 | 7 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 706 | 4384 | 10693 | 20.200 | 62.6 | 106 |
| nand2_t | 4 | 8 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 769 | 4726 | 11581 | 20.663 | 60.3 | 97 |
| nand3_t | 6 | 5 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 858 | 5185 | 20927 | 31.506 | 111.4 | 159 |
| nand3_t | 6 | 6 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1075 | 7892 | 31440 | 30.890 | 166.0 | 247 |
| nand3_t | 6 | 7 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1340 | 12204 | 50126 | 30.635 | 156.9 | 278 |
| nand3_t | 6 | 8 | 3 | failed: routing model of nand3_t at 8 sites is undecided at its solver limit | | | | 1409 | 12165 | 50246 | | | 100 |
| nand3_t | 6 | 9 | 3 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 1528 | 13269 | 52134 | 30.008 | 88.8 | 91 |
| nand3_t | 6 | 5 | 1 | routed, feasible at the limit | 2.75 | 2 | 0.00 | 570 | 3289 | 8511 | 30.014 | 85.0 | 112 |
| nor2_t | 4 | 4 | 1 | routed, optimal | 0.00 | 0 | 0.00 | 370 | 1602 | 3876 | 0.274 | 2.2 | 3 |
| nor2_t | 4 | 5 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 535 | 3226 | 8259 | 20.264 | 54.5 | 88 |
| nor2_t | 4 | 6 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 598 | 3505 | 9167 | 20.245 | 51.1 | 52 |
| nor2_t | 4 | 7 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 707 | 4408 | 10846 | 20.029 | 43.3 | 73 |
| nor2_t | 4 | 8 | 1 | routed, feasible at the limit | 0.00 | 0 | 0.00 | 770 | 4459 | 11104 | 20.180 | 50.4 | 52 |
| o21ai_t | 6 | 5 | 3 | routed, optimal | 0.00 | 0 | 0.00 | 859 | 6386 | 25301 | 19.739 | 83.0 | 144 |
| o21ai_t | 6 | 6 | 3 | failed: routing model of o21ai_t at 6 sites is undecided at its solver limit | | | | 1078 | 9384 | 36880 | | | 107 |
| o21ai_t | 6 | 7 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1341 | 12069 | 49252 | 40.179 | 90.0 | 92 |
| o21ai_t | 6 | 8 | 3 | failed: routing model of o21ai_t at 8 sites is undecided at its solver limit | | | | 1410 | 12306 | 50710 | | | 95 |
| o21ai_t | 6 | 9 | 3 | routed, feasible at the limit | 0.96 | 2 | 0.00 | 1529 | 13548 | 53315 | 41.359 | 102.4 | 106 |
| o21ai_t | 6 | 5 | 1 | routed, optimal | 2.75 | 2 | 0.00 | 571 | 4022 | 10254 | 21.368 | 61.6 | 96 |
| xor2_t | 10 | 8 | 1 | routed, feasible at the limit | 3.71 | 4 | 1.15 | 961 | 6785 | 17983 | 32.900 | 143.3 | 159 |
| xor2_t | 10 | 9 | 1 | routed, feasible at the limit | 1.43 | 2 | 1.15 | 1124 | 8222 | 21915 | 30.510 | 155.4 | 173 |
| xor2_t | 10 | 10 | 1 | routed, feasible at the limit | 0.00 | 0 | 1.15 | 1241 | 9255 | 24295 | 31.069 | 134.9 | 224 |
| xor2_t | 10 | 11 | 1 | routed, feasible at the limit | 2.77 | 4 | 1.15 | 1406 | 11413 | 29726 | 30.086 | 100.6 | 174 |
| xor2_t | 10 | 12 | 1 | failed: routing model of xor2_t at 12 sites is undecided at its solver limit | | | | 1465 | 11368 | 29662 | | | 180 |
