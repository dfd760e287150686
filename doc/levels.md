# Worst case of each cell

Written by tools/worst.tcl (`make levels`) for the sign-off run of commit 2f28c69 (make run-signoff on 6 cores), from the runs in build/signoff/sg13g2_csl/spec.

| Row | Cell | Limit | Unit | Worst at tt | Worst at ss | Status |
|---|---|---|---|---|---|---|
| voh | csl_inv_1 | at least 0.55 | V | 0.5996 at 27 C | 0.6602 at 27 C | met |
| voh | csl_inv_2 | at least 0.55 | V | 0.5996 at 27 C | 0.6602 at 27 C | met |
| voh | csl_inv_4 | at least 0.55 | V | 0.6022 at 27 C | 0.6582 at 27 C | met |
| voh | csl_nand2_1 | at least 0.55 | V | 0.5996 at 27 C, input A | 0.6602 at 27 C, input A | met |
| voh | csl_nand3_1 | at least 0.55 | V | 0.5996 at 27 C, input A | 0.6602 at 27 C, input A | met |
| voh | csl_nor2_1 | at least 0.55 | V | 0.5996 at 27 C, input A | 0.6602 at 27 C, input A | met |
| vol | csl_inv_1 | at most 0.15 | V | 0.03822 at 150 C | 0.03784 at 150 C | met |
| vol | csl_inv_2 | at most 0.15 | V | 0.03797 at 150 C | 0.03733 at 150 C | met |
| vol | csl_inv_4 | at most 0.15 | V | 0.03734 at 150 C | 0.03722 at 150 C | met |
| vol | csl_nand2_1 | at most 0.15 | V | 0.05086 at 150 C, input A | 0.05012 at 150 C, input A | met |
| vol | csl_nand3_1 | at most 0.15 | V | 0.05795 at 150 C, input A | 0.05698 at 150 C, input A | met |
| vol | csl_nor2_1 | at most 0.15 | V | 0.0382 at 150 C, input A | 0.03784 at 150 C, input A | met |
| swing | csl_inv_1 | at least 0.45 | V | 0.5676 at 150 C | 0.6268 at 150 C | met |
| swing | csl_inv_2 | at least 0.45 | V | 0.5678 at 150 C | 0.6273 at 150 C | met |
| swing | csl_inv_4 | at least 0.45 | V | 0.573 at 27 C | 0.6283 at 150 C | met |
| swing | csl_nand2_1 | at least 0.45 | V | 0.5536 at 150 C, input A | 0.6141 at 150 C, input A | met |
| swing | csl_nand3_1 | at least 0.45 | V | 0.545 at 150 C, input A | 0.6069 at 150 C, input A | met |
| swing | csl_nor2_1 | at least 0.45 | V | 0.5662 at 150 C, input A | 0.6264 at 150 C, input A | met |
| supply_step | csl_inv_1 | -5 to 5 | % | 2.482 at -40 C | 3.811 at -40 C | met |
| supply_step | csl_inv_2 | -5 to 5 | % | 2.483 at -40 C | 3.814 at -40 C | met |
| supply_step | csl_inv_4 | -5 to 5 | % | 2.49 at -40 C | 3.765 at -40 C | met |
| supply_step | csl_nand2_1 | -5 to 5 | % | 2.456 at -40 C, input A | 3.784 at -40 C, input A | met |
| supply_step | csl_nand3_1 | -5 to 5 | % | 2.442 at -40 C, input A | 3.769 at -40 C, input A | met |
| supply_step | csl_nor2_1 | -5 to 5 | % | 2.482 at -40 C, input A | 3.811 at -40 C, input A | met |
| nmh | csl_inv_1 | at least 0.1 | V | 0.105 at -40 C | 0.1075 at -40 C | met |
| nmh | csl_inv_2 | at least 0.1 | V | 0.1058 at -40 C | 0.1103 at -40 C | met |
| nmh | csl_inv_4 | at least 0.1 | V | 0.1067 at -40 C | 0.1067 at -40 C | met |
| nmh | csl_nand2_1 | at least 0.1 | V | 0.1169 at -40 C, input A | 0.1214 at -40 C, input A | met |
| nmh | csl_nand3_1 | at least 0.1 | V | 0.1248 at -40 C, input A | 0.1303 at -40 C, input A | met |
| nmh | csl_nor2_1 | at least 0.1 | V | 0.105 at -40 C, input A | 0.1075 at -40 C, input A | met |
| nml | csl_inv_1 | at least 0.12 | V | 0.2118 at 150 C | 0.2699 at 150 C | met |
| nml | csl_inv_2 | at least 0.12 | V | 0.2119 at 150 C | 0.2682 at 150 C | met |
| nml | csl_inv_4 | at least 0.12 | V | 0.2119 at 150 C | 0.268 at 150 C | met |
| nml | csl_nand2_1 | at least 0.12 | V | 0.1734 at 150 C, input B | 0.2337 at 150 C, input B | met |
| nml | csl_nand3_1 | at least 0.12 | V | 0.1465 at 150 C, input C | 0.2066 at 150 C, input C | met |
| nml | csl_nor2_1 | at least 0.12 | V | 0.2115 at 150 C, input A | 0.2699 at 150 C, input A | met |
| nmh_mismatch | csl_inv_1 | at least 0.05 | V | 0.07676 at -40 C, sample 30 | not required | met |
| nmh_mismatch | csl_inv_2 | at least 0.05 | V | 0.08594 at -40 C, sample 10 | not required | met |
| nmh_mismatch | csl_inv_4 | at least 0.05 | V | 0.09999 at -40 C, sample 25 | not required | met |
| nmh_mismatch | csl_nand2_1 | at least 0.05 | V | 0.09119 at -40 C, sample 21, input A | not required | met |
| nmh_mismatch | csl_nand3_1 | at least 0.05 | V | 0.1059 at -40 C, sample 2, input A | not required | met |
| nmh_mismatch | csl_nor2_1 | at least 0.05 | V | 0.08247 at -40 C, sample 12, input A | not required | met |
| nml_mismatch | csl_inv_1 | at least 0.06 | V | 0.1976 at 150 C, sample 7 | not required | met |
| nml_mismatch | csl_inv_2 | at least 0.06 | V | 0.206 at 150 C, sample 25 | not required | met |
| nml_mismatch | csl_inv_4 | at least 0.06 | V | 0.206 at 150 C, sample 28 | not required | met |
| nml_mismatch | csl_nand2_1 | at least 0.06 | V | 0.1634 at 150 C, sample 3, input B | not required | met |
| nml_mismatch | csl_nand3_1 | at least 0.06 | V | 0.1366 at 150 C, sample 3, input C | not required | met |
| nml_mismatch | csl_nor2_1 | at least 0.06 | V | 0.1992 at 150 C, sample 4, input B | not required | met |
| voh_table1 | csl_inv_1 | reported | % | 1.659 at 150 C | -2.255 at -40 C | reported |
| voh_table1 | csl_inv_2 | reported | % | 1.659 at 150 C | -2.255 at -40 C | reported |
| voh_table1 | csl_inv_4 | reported | % | 1.02 at 150 C | -1.554 at -40 C | reported |
| voh_table1 | csl_nand2_1 | reported | % | 1.892 at 150 C | -2.255 at -40 C | reported |
| voh_table1 | csl_nand3_1 | reported | % | 2.144 at 150 C | -2.255 at -40 C | reported |
| voh_table1 | csl_nor2_1 | reported | % | 1.893 at 150 C | -2.255 at -40 C | reported |
