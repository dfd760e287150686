# Switching noise of each cell

Written by tools/noise_table.tcl for the signoff run of make test on commit 9224011 on 8 cores, from the runs of benches/noise.sp in build/signoff/sg13g2_csl/spec/noise.

Each cell is driven by its family's inverter and loads another and 2 fF, on a VDD of its own. Every figure is given at tt, 27 C and at its worst over the corners tt and ss and their temperatures, with the run where the worst falls.

## Supply current spike

| Cell | tt, 27 C (uA) | Largest (uA) | At |
|---|---|---|---|
| csl_inv_1 | 1.084 | 1.355 | ss, -40 C |
| csl_inv_2 | 1.946 | 2.355 | ss, -40 C |
| csl_inv_4 | 4.027 | 4.411 | tt, -40 C |
| csl_nand2_1 | 0.9653 | 1.187 | ss, -40 C |
| csl_nand3_1 | 0.9755 | 1.141 | ss, -40 C |
| csl_nor2_1 | 1.198 | 1.469 | ss, -40 C |
| sg13g2_inv_1 | 183.5 | 194.3 | tt, -40 C |
| sg13g2_nand2_1 | 180.5 | 191.3 | tt, -40 C |

## Spike ratio, the quieter kit cell's spike over the cell's

| Cell | tt, 27 C | Least | At |
|---|---|---|---|
| csl_inv_1 | 166.6 | 80.29 | ss, -40 C |
| csl_inv_2 | 92.77 | 46.19 | ss, -40 C |
| csl_inv_4 | 44.83 | 25.44 | ss, -40 C |
| csl_nand2_1 | 187 | 91.61 | ss, -40 C |
| csl_nand3_1 | 185.1 | 95.34 | ss, -40 C |
| csl_nor2_1 | 150.7 | 74.02 | ss, -40 C |

## Delay, the larger of rise and fall

| Cell | tt, 27 C (ps) | Largest (ps) | At |
|---|---|---|---|
| csl_inv_1 | 431.6 | 493.6 | ss, -40 C |
| csl_inv_2 | 490.5 | 593.9 | ss, -40 C |
| csl_inv_4 | 679.3 | 866.1 | ss, -40 C |
| csl_nand2_1 | 483.5 | 660.5 | ss, 150 C |
| csl_nand3_1 | 626.5 | 852.6 | ss, 150 C |
| csl_nor2_1 | 451.1 | 539.8 | ss, 150 C |
| sg13g2_inv_1 | 29.85 | 47.52 | ss, 125 C |
| sg13g2_nand2_1 | 46.23 | 75.49 | ss, 150 C |

## Highest toggle rate that keeps a swing of 0.45 V

| Cell | tt, 27 C (MHz) | Least (MHz) | At |
|---|---|---|---|
| csl_inv_1 | 500.7 | 372.4 | tt, 150 C |
| csl_inv_2 | 574.9 | 418.9 | ss, 150 C |
| csl_inv_4 | 539.8 | 385.3 | tt, 150 C |
| csl_nand2_1 | 470.2 | 339.6 | tt, 150 C |
| csl_nand3_1 | 427.7 | 310.5 | tt, 150 C |
| csl_nor2_1 | 455 | 340.7 | tt, 150 C |
| sg13g2_inv_1 | 14108 | 8464 | ss, 27 C |
| sg13g2_nand2_1 | 13697 | 8267 | ss, 27 C |
