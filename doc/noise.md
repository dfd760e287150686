# Switching noise of each cell

Written by tools/noise_table.tcl for the sign-off run of commit 2f28c69 (make run-signoff on 6 cores), from the runs of benches/noise.sp in build/signoff/sg13g2_csl/spec/noise.

Each cell is driven by its family's inverter and loads another and 2 fF, on a VDD of its own. Every figure is given at tt, 27 C and at its worst over the corners tt and ss and their temperatures, with the run where the worst falls.

## Supply current spike

| Cell | tt, 27 C (uA) | Largest (uA) | At |
|---|---|---|---|
| csl_inv_1 | 0.9674 | 1.128 | ss, -40 C |
| csl_inv_2 | 1.833 | 2.141 | ss, -40 C |
| csl_inv_4 | 3.981 | 4.392 | tt, -40 C |
| csl_nand2_1 | 0.7432 | 0.8683 | ss, -40 C |
| csl_nand3_1 | 0.6992 | 0.8118 | ss, -40 C |
| csl_nor2_1 | 1.094 | 1.234 | ss, -40 C |
| sg13g2_inv_1 | 183.5 | 194.3 | tt, -40 C |
| sg13g2_nand2_1 | 180.5 | 191.5 | tt, -40 C |

## Spike ratio, the quieter kit cell's spike over the cell's

| Cell | tt, 27 C | Least | At |
|---|---|---|---|
| csl_inv_1 | 186.6 | 95.48 | ss, 27 C |
| csl_inv_2 | 98.49 | 50.82 | ss, -40 C |
| csl_inv_4 | 45.35 | 25.13 | ss, -40 C |
| csl_nand2_1 | 242.9 | 124.5 | ss, 27 C |
| csl_nand3_1 | 258.2 | 133.3 | ss, 27 C |
| csl_nor2_1 | 164.9 | 87.63 | ss, 27 C |

## Delay, the larger of rise and fall

| Cell | tt, 27 C (ps) | Largest (ps) | At |
|---|---|---|---|
| csl_inv_1 | 364.9 | 431.1 | ss, -40 C |
| csl_inv_2 | 406.4 | 495.7 | ss, -40 C |
| csl_inv_4 | 557.3 | 707.1 | ss, -40 C |
| csl_nand2_1 | 424.2 | 501.9 | ss, -40 C |
| csl_nand3_1 | 464.6 | 556.8 | ss, -40 C |
| csl_nor2_1 | 383.3 | 452.6 | ss, -40 C |
| sg13g2_inv_1 | 29.85 | 47.53 | ss, 27 C |
| sg13g2_nand2_1 | 46.25 | 75.52 | ss, 150 C |

## Highest toggle rate that keeps a swing of 0.45 V

| Cell | tt, 27 C (MHz) | Least (MHz) | At |
|---|---|---|---|
| csl_inv_1 | 614.4 | 482.1 | tt, 150 C |
| csl_inv_2 | 644.9 | 581.3 | tt, 150 C |
| csl_inv_4 | 633.6 | 579.9 | tt, 150 C |
| csl_nand2_1 | 599.8 | 450.2 | tt, 150 C |
| csl_nand3_1 | 574.1 | 429.1 | tt, 150 C |
| csl_nor2_1 | 595 | 437.2 | tt, 150 C |
| sg13g2_inv_1 | 14108 | 8464 | ss, 27 C |
| sg13g2_nand2_1 | 13697 | 8267 | ss, 27 C |
