# Worst case of each cell

Written by tools/worst.tcl (`make levels`) for the signoff run of CI on a clean clone of commit 4a99f80, on 2 cores, from the runs in build/signoff/sg13g2_csl/spec.

| Row | Cell | Limit | Unit | Worst at tt | Worst at ss | Status |
|---|---|---|---|---|---|---|
| voh | csl_inv_1 | at least 0.55 | V | 0.6003 at 27 C | 0.6611 at 27 C | met |
| voh | csl_inv_2 | at least 0.55 | V | 0.6003 at 27 C | 0.6611 at 27 C | met |
| voh | csl_inv_4 | at least 0.55 | V | 0.6029 at 27 C | 0.6591 at 27 C | met |
| vol | csl_inv_1 | at most 0.15 | V | 0.03569 at 150 C | 0.03495 at 150 C | met |
| vol | csl_inv_2 | at most 0.15 | V | 0.03569 at 150 C | 0.03495 at 150 C | met |
| vol | csl_inv_4 | at most 0.15 | V | 0.0357 at 150 C | 0.03543 at 150 C | met |
| swing | csl_inv_1 | at least 0.45 | V | 0.5707 at 150 C | 0.6314 at 150 C | met |
| swing | csl_inv_2 | at least 0.45 | V | 0.5707 at 150 C | 0.6314 at 150 C | met |
| swing | csl_inv_4 | at least 0.45 | V | 0.5761 at 125 C | 0.6319 at 125 C | met |
| supply_step | csl_inv_1 | -5 to 5 | % | 2.581 at -40 C | 3.913 at -40 C | met |
| supply_step | csl_inv_2 | -5 to 5 | % | 2.581 at -40 C | 3.913 at -40 C | met |
| supply_step | csl_inv_4 | -5 to 5 | % | 2.587 at -40 C | 3.864 at -40 C | met |
| nmh | csl_inv_1 | at least 0.1 | V | 0.1282 at -40 C | 0.134 at -40 C | met |
| nmh | csl_inv_2 | at least 0.1 | V | 0.1282 at -40 C | 0.134 at -40 C | met |
| nmh | csl_inv_4 | at least 0.1 | V | 0.1279 at -40 C | 0.1291 at -40 C | met |
| nml | csl_inv_1 | at least 0.12 | V | 0.1967 at 150 C | 0.2515 at 150 C | met |
| nml | csl_inv_2 | at least 0.12 | V | 0.1967 at 150 C | 0.2515 at 150 C | met |
| nml | csl_inv_4 | at least 0.12 | V | 0.1975 at 150 C | 0.2523 at 150 C | met |
| nmh_mismatch | csl_inv_1 | at least 0.05 | V | 0.09907 at -40 C, sample 27 | not required | met |
| nmh_mismatch | csl_inv_2 | at least 0.05 | V | 0.1158 at -40 C, sample 25 | not required | met |
| nmh_mismatch | csl_inv_4 | at least 0.05 | V | 0.1166 at -40 C, sample 6 | not required | met |
| nml_mismatch | csl_inv_1 | at least 0.06 | V | 0.1879 at 150 C, sample 13 | not required | met |
| nml_mismatch | csl_inv_2 | at least 0.06 | V | 0.1909 at 150 C, sample 19 | not required | met |
| nml_mismatch | csl_inv_4 | at least 0.06 | V | 0.1941 at 150 C, sample 7 | not required | met |
| voh_table1 | csl_inv_1 | reported | % | 1.742 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_inv_2 | reported | % | 1.742 at 150 C | -2.25 at -40 C | reported |
| voh_table1 | csl_inv_4 | reported | % | 1.102 at 150 C | -1.549 at -40 C | reported |
