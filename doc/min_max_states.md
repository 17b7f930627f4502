# Least and greatest leakage states

Made by `newcornerleak --build build extremes --corners standby_typ standby_hot standby_cold standby_worst typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C --cells sg13g2_inv_8 sg13g2_nand4_1 sg13g2_nor4_2 sg13g2_a22oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_nand2_1 sg13g2_buf_1 --out build/reports/extremes.md` at commit f5670f81b3f2, from kit ihp-sg13g2, fingerprint b348efe859cd545e with simulator ngspice-45.

This summary was written from the records and floor files of every cell at every corner, as read from the build folder named in the command. Each floor is the larger of the acceptance bound of the records (10 fW, or 1e-3 of the total) and the part's change when the state was solved again with abstol ten times smaller. A state that found no solution there keeps the acceptance bound. The least and greatest states of each cell are chosen by newcornerleak.split.extremes and listed in the following table, totals in pW.

| corner | cell | least | total | greatest | total | ratio |
|---|---|---|---|---|---|---|
| standby_typ | sg13g2_inv_8 | 0 | 137.9 | 1 | 271.8 | 1.97 |
| standby_typ | sg13g2_nand4_1 | 1100 | 14.45 | 1111 | 135.6 | 9.39 |
| standby_typ | sg13g2_nor4_2 | 1110 | 29.48 | 0000 | 138.3 | 4.69 |
| standby_typ | sg13g2_a22oi_1 | 0000 | 29.24 | 0011 | 79.45 | 2.72 |
| standby_typ | sg13g2_mux2_1 | 000 | 78.79 | 011 | 108 | 1.37 |
| standby_typ | sg13g2_xor2_1 | 10 | 64.16 | 00 | 71.62 | 1.12 |
| standby_typ | sg13g2_nand2_1 | 00 | 14.62 | 11 | 67.81 | 4.64 |
| standby_typ | sg13g2_buf_1 | 1 | 44.02 | 0 | 46.02 | 1.05 |
| standby_hot | sg13g2_inv_8 | 0 | 1496 | 1 | 3666 | 2.45 |
| standby_hot | sg13g2_nand4_1 | 1000 | 49.98 | 1111 | 1833 | 36.7 |
| standby_hot | sg13g2_nor4_2 | 1111 | 176.1 | 0000 | 1497 | 8.5 |
| standby_hot | sg13g2_a22oi_1 | 0000 | 124.1 | 0011 | 932 | 7.51 |
| standby_hot | sg13g2_mux2_1 | 000 | 838.6 | 011 | 1343 | 1.6 |
| standby_hot | sg13g2_xor2_1 | 00 | 736.3 | 11 | 952.6 | 1.29 |
| standby_hot | sg13g2_nand2_1 | 00 | 62.06 | 11 | 916.4 | 14.8 |
| standby_hot | sg13g2_buf_1 | 1 | 544.1 | 0 | 588.2 | 1.08 |
| standby_cold | sg13g2_inv_8 | 1 | 23.15 | 0 | 33.24 | 1.44 |
| standby_cold | sg13g2_nand4_1 | 1110 | 4.159 | 0000 | 15.83 | 3.81 |
| standby_cold | sg13g2_nor4_2 | 1000 | 5.323 | 0000 | 33.56 | 6.31 |
| standby_cold | sg13g2_a22oi_1 | 1100 | 5.33 | 0000 | 16.02 | 3.01 |
| standby_cold | sg13g2_mux2_1 | 101 | 14.26 | 000 | 18.66 | 1.31 |
| standby_cold | sg13g2_xor2_1 | 11 | 8.229 | 00 | 18.06 | 2.19 |
| standby_cold | sg13g2_nand2_1 | 10 | 4.173 | 00 | 8.011 | 1.92 |
| standby_cold | sg13g2_buf_1 | 0 | 5.899 | 1 | 6.259 | 1.06 |
| standby_worst | sg13g2_inv_8 | 0 | 3.347e+04 | 1 | 1.046e+05 | 3.13 |
| standby_worst | sg13g2_nand4_1 | 0000 | 626.8 | 1111 | 5.23e+04 | 83.4 |
| standby_worst | sg13g2_nor4_2 | 1111 | 4479 | 0000 | 3.347e+04 | 7.47 |
| standby_worst | sg13g2_a22oi_1 | 0000 | 2334 | 0011 | 2.624e+04 | 11.2 |
| standby_worst | sg13g2_mux2_1 | 000 | 2.15e+04 | 011 | 3.725e+04 | 1.73 |
| standby_worst | sg13g2_xor2_1 | 10 | 1.918e+04 | 11 | 2.723e+04 | 1.42 |
| standby_worst | sg13g2_nand2_1 | 00 | 1167 | 11 | 2.616e+04 | 22.4 |
| standby_worst | sg13g2_buf_1 | 1 | 1.451e+04 | 0 | 1.612e+04 | 1.11 |
| typ_1p20V_25C | sg13g2_inv_8 | 0 | 321.3 | 1 | 640.9 | 1.99 |
| typ_1p20V_25C | sg13g2_nand4_1 | 1110 | 37.76 | 1111 | 318.1 | 8.42 |
| typ_1p20V_25C | sg13g2_nor4_2 | 1100 | 126.8 | 0000 | 323 | 2.55 |
| typ_1p20V_25C | sg13g2_a22oi_1 | 1001 | 76.62 | 0111 | 204.5 | 2.67 |
| typ_1p20V_25C | sg13g2_mux2_1 | 010 | 206.5 | 011 | 260.7 | 1.26 |
| typ_1p20V_25C | sg13g2_xor2_1 | 10 | 164.1 | 00 | 185.9 | 1.13 |
| typ_1p20V_25C | sg13g2_nand2_1 | 10 | 38.31 | 11 | 159.1 | 4.15 |
| typ_1p20V_25C | sg13g2_buf_1 | 1 | 100.9 | 0 | 108.2 | 1.07 |
| typ_1p50V_25C | sg13g2_inv_8 | 0 | 703.7 | 1 | 1925 | 2.74 |
| typ_1p50V_25C | sg13g2_nand4_1 | 1110 | 84.09 | 1111 | 949 | 11.3 |
| typ_1p50V_25C | sg13g2_nor4_2 | 1000 | 424.8 | 1111 | 1160 | 2.73 |
| typ_1p50V_25C | sg13g2_a22oi_1 | 1001 | 169.9 | 0111 | 672 | 3.96 |
| typ_1p50V_25C | sg13g2_mux2_1 | 010 | 600.8 | 111 | 845.1 | 1.41 |
| typ_1p50V_25C | sg13g2_xor2_1 | 01 | 410.7 | 11 | 638.5 | 1.55 |
| typ_1p50V_25C | sg13g2_nand2_1 | 10 | 84.94 | 11 | 474.5 | 5.59 |
| typ_1p50V_25C | sg13g2_buf_1 | 1 | 261.8 | 0 | 301.1 | 1.15 |
| slow_1p08V_125C | sg13g2_inv_8 | 0 | 1062 | 1 | 3804 | 3.58 |
| slow_1p08V_125C | sg13g2_nand4_1 | 0100 | 37.65 | 1111 | 1901 | 50.5 |
| slow_1p08V_125C | sg13g2_nor4_2 | 1111 | 415.6 | 1000 | 1977 | 4.76 |
| slow_1p08V_125C | sg13g2_a22oi_1 | 0000 | 88.07 | 1100 | 1253 | 14.2 |
| slow_1p08V_125C | sg13g2_mux2_1 | 000 | 743.3 | 011 | 1481 | 1.99 |
| slow_1p08V_125C | sg13g2_xor2_1 | 00 | 667.6 | 11 | 1236 | 1.85 |
| slow_1p08V_125C | sg13g2_nand2_1 | 00 | 44.03 | 11 | 950.7 | 21.6 |
| slow_1p08V_125C | sg13g2_buf_1 | 1 | 489.8 | 0 | 564.3 | 1.15 |
| slow_1p35V_125C | sg13g2_inv_8 | 0 | 1613 | 1 | 6062 | 3.76 |
| slow_1p35V_125C | sg13g2_nand4_1 | 1000 | 78.26 | 1111 | 3029 | 38.7 |
| slow_1p35V_125C | sg13g2_nor4_2 | 1111 | 776.2 | 1000 | 3101 | 4 |
| slow_1p35V_125C | sg13g2_a22oi_1 | 0000 | 154.4 | 1110 | 1957 | 12.7 |
| slow_1p35V_125C | sg13g2_mux2_1 | 000 | 1191 | 011 | 2338 | 1.96 |
| slow_1p35V_125C | sg13g2_xor2_1 | 00 | 1069 | 11 | 1937 | 1.81 |
| slow_1p35V_125C | sg13g2_nand2_1 | 00 | 77.19 | 11 | 1514 | 19.6 |
| slow_1p35V_125C | sg13g2_buf_1 | 1 | 768.3 | 0 | 892.5 | 1.16 |
| fast_1p32V_m40C | sg13g2_inv_8 | 0 | 591.4 | 1 | 1259 | 2.13 |
| fast_1p32V_m40C | sg13g2_nand4_1 | 1110 | 73.44 | 1111 | 617.5 | 8.41 |
| fast_1p32V_m40C | sg13g2_nor4_2 | 1000 | 296.4 | 1111 | 1003 | 3.38 |
| fast_1p32V_m40C | sg13g2_a22oi_1 | 1001 | 147.5 | 1111 | 507.8 | 3.44 |
| fast_1p32V_m40C | sg13g2_mux2_1 | 010 | 464.7 | 111 | 649 | 1.4 |
| fast_1p32V_m40C | sg13g2_xor2_1 | 01 | 320.1 | 11 | 464.7 | 1.45 |
| fast_1p32V_m40C | sg13g2_nand2_1 | 10 | 73.73 | 11 | 308.7 | 4.19 |
| fast_1p32V_m40C | sg13g2_buf_1 | 1 | 183.7 | 0 | 209.2 | 1.14 |
| fast_1p65V_m40C | sg13g2_inv_8 | 0 | 1589 | 1 | 5922 | 3.73 |
| fast_1p65V_m40C | sg13g2_nand4_1 | 1110 | 193 | 1111 | 2896 | 15 |
| fast_1p65V_m40C | sg13g2_nor4_2 | 1000 | 1412 | 1111 | 5352 | 3.79 |
| fast_1p65V_m40C | sg13g2_a22oi_1 | 1001 | 387.8 | 1111 | 2671 | 6.89 |
| fast_1p65V_m40C | sg13g2_mux2_1 | 010 | 1881 | 111 | 2913 | 1.55 |
| fast_1p65V_m40C | sg13g2_xor2_1 | 01 | 1063 | 11 | 2301 | 2.17 |
| fast_1p65V_m40C | sg13g2_nand2_1 | 10 | 193.9 | 11 | 1448 | 7.47 |
| fast_1p65V_m40C | sg13g2_buf_1 | 1 | 701 | 0 | 872.3 | 1.24 |

The split of the least and greatest states at the standby corners is listed in the following table, in pW.

| corner | cell | state | total | channel | gate | junction and other | re-solved at (A) |
|---|---|---|---|---|---|---|---|
| standby_typ | sg13g2_inv_8 | 0 | 137.9 | 90.46 | 47.43 | below resolution (0.138 pW) | 1e-17 |
| standby_typ | sg13g2_inv_8 | 1 | 271.8 | 244.4 | 27.21 | below resolution (0.272 pW) | 1e-17 |
| standby_typ | sg13g2_nand4_1 | 1100 | 14.45 | 2.686 | 11.76 | below resolution (0.0144 pW) | 1e-17 |
| standby_typ | sg13g2_nand4_1 | 1111 | 135.6 | 122.2 | 13.34 | below resolution (0.136 pW) | 1e-17 |
| standby_typ | sg13g2_nor4_2 | 1110 | 29.48 | 11.33 | 18.08 | 0.07433 | 1e-17 |
| standby_typ | sg13g2_nor4_2 | 0000 | 138.3 | 90.46 | 47.86 | below resolution (0.138 pW) | 1e-17 |
| standby_typ | sg13g2_a22oi_1 | 0000 | 29.24 | 5.485 | 23.75 | below resolution (0.0292 pW) | 1e-17 |
| standby_typ | sg13g2_a22oi_1 | 0011 | 79.45 | 61.11 | 18.31 | below resolution (0.0794 pW) | 1e-17 |
| standby_typ | sg13g2_mux2_1 | 000 | 78.79 | 52.34 | 26.43 | below resolution (0.0788 pW) | 1e-17 |
| standby_typ | sg13g2_mux2_1 | 011 | 108 | 88.08 | 19.82 | below resolution (0.108 pW) | 1e-17 |
| standby_typ | sg13g2_xor2_1 | 10 | 64.16 | 47.01 | 17.11 | below resolution (0.0642 pW) | 1e-17 |
| standby_typ | sg13g2_xor2_1 | 00 | 71.62 | 46.02 | 25.58 | below resolution (0.0716 pW) | 1e-17 |
| standby_typ | sg13g2_nand2_1 | 00 | 14.62 | 2.743 | 11.87 | below resolution (0.0146 pW) | 1e-17 |
| standby_typ | sg13g2_nand2_1 | 11 | 67.81 | 61.11 | 6.671 | below resolution (0.0678 pW) | 1e-17 |
| standby_typ | sg13g2_buf_1 | 1 | 44.02 | 35.72 | 8.289 | below resolution (0.044 pW) | 1e-17 |
| standby_typ | sg13g2_buf_1 | 0 | 46.02 | 38.29 | 7.716 | below resolution (0.046 pW) | 1e-17 |
| standby_hot | sg13g2_inv_8 | 0 | 1496 | 1432 | 64.31 | below resolution (1.5 pW) | 1e-17 |
| standby_hot | sg13g2_inv_8 | 1 | 3666 | 3591 | 37.05 | 38.6 | 1e-17 |
| standby_hot | sg13g2_nand4_1 | 1000 | 49.98 | 26.22 | 23.65 | 0.1074 | 1e-17 |
| standby_hot | sg13g2_nand4_1 | 1111 | 1833 | 1795 | 18.18 | 19.3 | 1e-17 |
| standby_hot | sg13g2_nor4_2 | 1111 | 176.1 | 133.8 | 32.5 | 9.836 | not solved again |
| standby_hot | sg13g2_nor4_2 | 0000 | 1497 | 1432 | 64.84 | below resolution (1.5 pW) | 1e-17 |
| standby_hot | sg13g2_a22oi_1 | 0000 | 124.1 | 92.05 | 31.99 | below resolution (0.124 pW) | 1e-17 |
| standby_hot | sg13g2_a22oi_1 | 0011 | 932 | 897.6 | 24.7 | 9.651 | 1e-17 |
| standby_hot | sg13g2_mux2_1 | 000 | 838.6 | 797.9 | 35.77 | 4.937 | 1e-17 |
| standby_hot | sg13g2_mux2_1 | 011 | 1343 | 1298 | 26.83 | 18.17 | 1e-17 |
| standby_hot | sg13g2_xor2_1 | 00 | 736.3 | 696.9 | 34.51 | 4.888 | 1e-17 |
| standby_hot | sg13g2_xor2_1 | 11 | 952.6 | 919.9 | 14.16 | 18.57 | 1e-17 |
| standby_hot | sg13g2_nand2_1 | 00 | 62.06 | 46.02 | 16 | below resolution (0.0621 pW) | 1e-17 |
| standby_hot | sg13g2_nand2_1 | 11 | 916.4 | 897.7 | 9.092 | 9.651 | 1e-17 |
| standby_hot | sg13g2_buf_1 | 1 | 544.1 | 529.2 | 11.26 | 3.626 | 1e-17 |
| standby_hot | sg13g2_buf_1 | 0 | 588.2 | 572.9 | 10.5 | 4.857 | 1e-17 |
| standby_cold | sg13g2_inv_8 | 1 | 23.15 | 5.272 | 17.88 | below resolution (0.0232 pW) | 1e-17 |
| standby_cold | sg13g2_inv_8 | 0 | 33.24 | 1.664 | 31.58 | below resolution (0.0332 pW) | 1e-17 |
| standby_cold | sg13g2_nand4_1 | 1110 | 4.159 | 0.1886 | 3.97 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_nand4_1 | 0000 | 15.83 | 0.01849 | 15.81 | below resolution (0.0158 pW) | 1e-17 |
| standby_cold | sg13g2_nor4_2 | 1000 | 5.323 | 1.082 | 4.24 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_nor4_2 | 0000 | 33.56 | 1.664 | 31.89 | below resolution (0.0336 pW) | 1e-17 |
| standby_cold | sg13g2_a22oi_1 | 1100 | 5.33 | 1.162 | 4.167 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_a22oi_1 | 0000 | 16.02 | 0.09326 | 15.93 | below resolution (0.016 pW) | 1e-17 |
| standby_cold | sg13g2_mux2_1 | 101 | 14.26 | 1.612 | 12.64 | below resolution (0.0143 pW) | 1e-17 |
| standby_cold | sg13g2_mux2_1 | 000 | 18.66 | 1.054 | 17.6 | below resolution (0.0187 pW) | 1e-17 |
| standby_cold | sg13g2_xor2_1 | 11 | 8.229 | 1.328 | 6.899 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_xor2_1 | 00 | 18.06 | 0.9392 | 17.11 | below resolution (0.0181 pW) | 1e-17 |
| standby_cold | sg13g2_nand2_1 | 10 | 4.173 | 0.1939 | 3.979 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_nand2_1 | 00 | 8.011 | 0.04663 | 7.964 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_buf_1 | 0 | 5.899 | 0.7991 | 5.098 | below resolution (0.01 pW) | 1e-17 |
| standby_cold | sg13g2_buf_1 | 1 | 6.259 | 0.7588 | 5.498 | below resolution (0.01 pW) | 1e-17 |
| standby_worst | sg13g2_inv_8 | 0 | 3.347e+04 | 3.307e+04 | 402.3 | below resolution (33.5 pW) | 1e-17 |
| standby_worst | sg13g2_inv_8 | 1 | 1.046e+05 | 1.033e+05 | 346.5 | 963.6 | 1e-17 |
| standby_worst | sg13g2_nand4_1 | 0000 | 626.8 | 431.5 | 194.8 | below resolution (0.627 pW) | 1e-17 |
| standby_worst | sg13g2_nand4_1 | 1111 | 5.23e+04 | 5.165e+04 | 169.6 | 481.5 | 1e-17 |
| standby_worst | sg13g2_nor4_2 | 1111 | 4479 | 3916 | 317.6 | 245.8 | 1e-17 |
| standby_worst | sg13g2_nor4_2 | 0000 | 3.347e+04 | 3.306e+04 | 405.2 | below resolution (33.5 pW) | 1e-17 |
| standby_worst | sg13g2_a22oi_1 | 0000 | 2334 | 2135 | 198.1 | below resolution (2.33 pW) | 1e-17 |
| standby_worst | sg13g2_a22oi_1 | 0011 | 2.624e+04 | 2.582e+04 | 180.7 | 240.9 | 1e-17 |
| standby_worst | sg13g2_mux2_1 | 000 | 2.15e+04 | 2.112e+04 | 251.4 | 121.9 | 1e-17 |
| standby_worst | sg13g2_mux2_1 | 011 | 3.725e+04 | 3.659e+04 | 204.3 | 452.7 | 1e-17 |
| standby_worst | sg13g2_xor2_1 | 10 | 1.918e+04 | 1.876e+04 | 168 | 256.5 | 1e-17 |
| standby_worst | sg13g2_xor2_1 | 11 | 2.723e+04 | 2.664e+04 | 135.3 | 462.5 | 1e-17 |
| standby_worst | sg13g2_nand2_1 | 00 | 1167 | 1068 | 99.05 | below resolution (1.17 pW) | 1e-17 |
| standby_worst | sg13g2_nand2_1 | 11 | 2.616e+04 | 2.583e+04 | 84.89 | 240.9 | 1e-17 |
| standby_worst | sg13g2_buf_1 | 1 | 1.451e+04 | 1.434e+04 | 79.61 | 90.01 | 1e-17 |
| standby_worst | sg13g2_buf_1 | 0 | 1.612e+04 | 1.592e+04 | 79.79 | 120.9 | 1e-17 |

The part that is largest in each state, counted over every state of every cell, and the gate power of the PMOS devices as a share of each state's total are listed in the following table for the standby corners.

| corner | states | channel largest | gate largest | junction and other largest | PMOS gate share, median | PMOS gate share, largest |
|---|---|---|---|---|---|---|
| standby_typ | 68 | 39 | 29 | 0 | 28.7 % | 94.6 % (sg13g2_nand4_1 0000) |
| standby_hot | 68 | 64 | 4 | 0 | 4.1 % | 62.1 % (sg13g2_nand4_1 0000) |
| standby_cold | 68 | 0 | 68 | 0 | 64.6 % | 99.2 % (sg13g2_nand4_1 1000) |
| standby_worst | 68 | 68 | 0 | 0 | 1.1 % | 30.6 % (sg13g2_nand4_1 0000) |
