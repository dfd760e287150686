# Runtime

CI was run on a clean clone of commit 3ec5332 with `CI=true HOME=$(mktemp -d) bash .ci/run`,
restricted to 2 cores with `taskset -c 0,1` (nproc reported 2). The whole run took 114 s
against the budget of 60 minutes. The step times are those that .ci/run and the Makefile print.

| step | wall time | budget on 2 cores |
|---|---|---|
| tcltest suite (tests/all.tcl, 32 tests) | 14 s | 3 min |
| cell build, 2 cells (Magic) | 1 s | 3 min |
| drive range check (`make drives`: 2 cells built, signoff drc, lvs and lef) | 20 s | not in the plan |
| `signoff run signoff/sg13g2_csl.toml`, whole, with the planted faults | 76 s | 35 min |
| characterisation, routed block | not built yet | 10 min, 5 min |

signoff runs its checks side by side, so the times of single checks add up to more than the run.
Within the run, the specification table (the bias and group benches at 2 corners and 4
temperatures) took 70 s, abutment 42 s, logic 32 s and DRC 29 s. The two planted faults took 4 s
together, about 5% of the run.

## Abutment

signoff reported "no violation on 34 side-by-side junctions in 9 rows" for the two row cells and
the three kit cells it adds on the CoreSite. Above and below, each cell meets itself and a sample
of the others, in rows that share rails. The plan's estimate of 640 ordered junctions for ten row
cells and three kit cells is for the full library and will be checked when those cells exist.

The same run on all 8 cores of the development machine took 41 s for an earlier commit (before
the group bench and the drive check were added).
