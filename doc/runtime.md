# Runtime

CI was run on a clean clone of commit 4a99f80 with `CI=true HOME=$(mktemp -d) bash .ci/run`,
restricted to 2 cores with `taskset -c 0,1` (nproc reported 2). The whole run took 203 s
against the budget of 60 minutes. The step times are those that .ci/run and the Makefile print.

| step | wall time | budget on 2 cores |
|---|---|---|
| cell build and extraction, 4 cells (Magic, `signoff extract`) | 2 s | 3 min |
| tcltest suite (tests/all.tcl, 108 tests) | 14 s | 3 min |
| fits of sg13_lv_nmos (size/fit.tcl, 8 ngspice runs) | 1 s | not in the plan |
| drive range check (`make drives`: 2 cells built, signoff drc, lvs and lef) | 9 s | not in the plan |
| `signoff run signoff/sg13g2_csl.toml`, whole, with the planted faults | 177 s | 35 min |
| characterisation, routed block | not built yet | 10 min, 5 min |

signoff runs its checks side by side, so the times of single checks add up to more than the run.
Within the run, the specification table took 170 s: the level, margin, bias and group benches
at 2 corners and 4 temperatures, and the margin bench again for 30 mismatch samples at each
temperature at tt. Logic took 20 s, abutment 18 s and DRC 12 s. The three planted faults took
7 s together, about 4% of the run.

ngspice starts a second OpenMP thread even when num_threads is 1. With the default wait policy,
two runs on two cores spun against each other and the fits took 82 s in an earlier run of CI on
2 cores (commit 7ac8afc). size/fit.tcl and the test helpers now run ngspice with
OMP_WAIT_POLICY=passive, and the fits take 1 s.

## Abutment

signoff reported "no violation on 84 side-by-side junctions in 14 rows" for the four row cells
and the three kit cells it adds on the CoreSite. Above and below, each cell meets itself and a
sample of the others, in rows that share rails. The plan's estimate of 640 ordered junctions for
ten row cells and three kit cells is for the full library and will be checked when those cells
exist.
