# Worst case of each cell

Written by tools/worst.tcl (`make levels`) for the signoff run of CI on a clean clone of commit 62a07fa, on 2 cores, from the runs in build/signoff/sg13g2_csl/spec.

| Row | Cell | Limit | Unit | Worst at tt | Worst at ss | Status |
|---|---|---|---|---|---|---|
| voh | csl_inv_1 | at least 0.55 | V | 0.6003 at 27 C | 0.6611 at 27 C | met |
| voh | csl_inv_2 | at least 0.55 | V | 0.6003 at 27 C | 0.6611 at 27 C | met |
| voh | csl_inv_4 | at least 0.55 | V | 0.6029 at 27 C | 0.6591 at 27 C | met |
| voh | csl_nand2_1 | at least 0.55 | V | 0.6003 at 27 C, input A | 0.6611 at 27 C, input A | met |
| voh | csl_nand3_1 | at least 0.55 | V | 0.6003 at 27 C, input A | 0.6611 at 27 C, input A | met |
| voh | csl_nor2_1 | at least 0.55 | V | 0.6003 at 27 C, input A | 0.6611 at 27 C, input A | met |
| vol | csl_inv_1 | at most 0.15 | V | 0.03569 at 150 C | 0.03495 at 150 C | met |
| vol | csl_inv_2 | at most 0.15 | V | 0.03569 at 150 C | 0.03495 at 150 C | met |
| vol | csl_inv_4 | at most 0.15 | V | 0.0357 at 150 C | 0.03543 at 150 C | met |
| vol | csl_nand2_1 | at most 0.15 | V | 0.03567 at 150 C, input A | 0.03494 at 150 C, input A | met |
| vol | csl_nand3_1 | at most 0.15 | V | 0.03567 at 150 C, input A | 0.03494 at 150 C, input A | met |
| vol | csl_nor2_1 | at most 0.15 | V | 0.03567 at 150 C, input A | 0.03494 at 150 C, input A | met |
| swing | csl_inv_1 | at least 0.45 | V | 0.5707 at 150 C | 0.6314 at 150 C | met |
| swing | csl_inv_2 | at least 0.45 | V | 0.5707 at 150 C | 0.6314 at 150 C | met |
| swing | csl_inv_4 | at least 0.45 | V | 0.5761 at 125 C | 0.6319 at 125 C | met |
| swing | csl_nand2_1 | at least 0.45 | V | 0.5689 at 150 C, input A | 0.631 at 150 C, input A | met |
| swing | csl_nand3_1 | at least 0.45 | V | 0.5672 at 150 C, input A | 0.6305 at 150 C, input A | met |
| swing | csl_nor2_1 | at least 0.45 | V | 0.5689 at 150 C, input A | 0.631 at 150 C, input A | met |
| supply_step | csl_inv_1 | -5 to 5 | % | 2.581 at -40 C | 3.913 at -40 C | met |
| supply_step | csl_inv_2 | -5 to 5 | % | 2.581 at -40 C | 3.913 at -40 C | met |
| supply_step | csl_inv_4 | -5 to 5 | % | 2.587 at -40 C | 3.864 at -40 C | met |
| supply_step | csl_nand2_1 | -5 to 5 | % | 2.581 at -40 C, input A | 3.913 at -40 C, input A | met |
| supply_step | csl_nand3_1 | -5 to 5 | % | 2.581 at -40 C, input A | 3.913 at -40 C, input A | met |
| supply_step | csl_nor2_1 | -5 to 5 | % | 2.581 at -40 C, input A | 3.913 at -40 C, input A | met |
| nmh | csl_inv_1 | at least 0.1 | V | 0.1281 at -40 C | 0.1339 at -40 C | met |
| nmh | csl_inv_2 | at least 0.1 | V | 0.1281 at -40 C | 0.1339 at -40 C | met |
| nmh | csl_inv_4 | at least 0.1 | V | 0.1278 at -40 C | 0.129 at -40 C | met |
| nmh | csl_nand2_1 | at least 0.1 | V | 0.161 at -40 C, input A | 0.1669 at -40 C, input A | met |
| nmh | csl_nand3_1 | at least 0.1 | V | 0.1785 at -40 C, input A | 0.1844 at -40 C, input A | met |
| nmh | csl_nor2_1 | at least 0.1 | V | 0.1281 at -40 C, input A | 0.1339 at -40 C, input A | met |
| nml | csl_inv_1 | at least 0.12 | V | 0.1967 at 150 C | 0.2515 at 150 C | met |
| nml | csl_inv_2 | at least 0.12 | V | 0.1967 at 150 C | 0.2515 at 150 C | met |
| nml | csl_inv_4 | at least 0.12 | V | 0.1975 at 150 C | 0.2523 at 150 C | met |
| nml | csl_nand2_1 | at least 0.12 | V | 0.1481 at 150 C, input B | 0.2043 at 150 C, input A | met |
| nml | csl_nand3_1 | at least 0.12 | V | 0.1216 at 150 C, input C | 0.1795 at 150 C, input A | met |
| nml | csl_nor2_1 | at least 0.12 | V | 0.1964 at 150 C, input A | 0.2514 at 150 C, input A | met |
| nmh_mismatch | csl_inv_1 | at least 0.05 | V | 0.09897 at -40 C, sample 27 | not required | met |
| nmh_mismatch | csl_inv_2 | at least 0.05 | V | 0.1157 at -40 C, sample 25 | not required | met |
| nmh_mismatch | csl_inv_4 | at least 0.05 | V | 0.1165 at -40 C, sample 6 | not required | met |
| nmh_mismatch | csl_nand2_1 | at least 0.05 | V | 0.1463 at -40 C, sample 12, input A | not required | met |
| nmh_mismatch | csl_nand3_1 | at least 0.05 | V | 0.1576 at -40 C, sample 14, input A | not required | met |
| nmh_mismatch | csl_nor2_1 | at least 0.05 | V | 0.1092 at -40 C, sample 4, input A | not required | met |
| nml_mismatch | csl_inv_1 | at least 0.06 | V | 0.1878 at 150 C, sample 13 | not required | met |
| nml_mismatch | csl_inv_2 | at least 0.06 | V | 0.1909 at 150 C, sample 19 | not required | met |
| nml_mismatch | csl_inv_4 | at least 0.06 | V | 0.1941 at 150 C, sample 7 | not required | met |
| nml_mismatch | csl_nand2_1 | at least 0.06 | V | 0.1419 at 150 C, sample 20, input A | not required | met |
| nml_mismatch | csl_nand3_1 | at least 0.06 | V | 0.1163 at 150 C, sample 6, input C | not required | met |
| nml_mismatch | csl_nor2_1 | at least 0.06 | V | 0.1884 at 150 C, sample 23, input A | not required | met |
| voh_table1 | csl_inv_1 | reported | % | 1.741 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_inv_2 | reported | % | 1.741 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_inv_4 | reported | % | 1.102 at 150 C | -1.549 at -40 C | reported |
| voh_table1 | csl_nand2_1 | reported | % | 2.046 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_nand3_1 | reported | % | 2.349 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_nor2_1 | reported | % | 2.051 at 150 C | -2.25 at -40 C | reported |
