# Runtime

CI was run on a clean clone of commit 5370e59 with `CI=true HOME=$(mktemp -d) bash .ci/run`,
restricted to 2 cores with `taskset -c 0,1` (nproc reported 2). The whole run took 476 s
against the budget of 60 minutes. The step times are those that .ci/run and the Makefile print.

| step | wall time | budget on 2 cores |
|---|---|---|
| cell build and extraction, 5 cells and sg13g2_inv_1 (Magic, `signoff extract`) | 3 s | 3 min |
| tcltest suite (tests/all.tcl, 137 tests) | 54 s | 3 min |
| fits of sg13_lv_nmos (size/fit.tcl, 8 ngspice runs) | 0 s | not in the plan |
| drive range check (`make drives`: 2 cells built, signoff drc, lvs and lef) | 12 s | not in the plan |
| `signoff run signoff/sg13g2_csl.toml`, whole, with the planted faults | 407 s | 35 min |
| characterisation, routed block | not built yet | 10 min, 5 min |

signoff runs its checks side by side, so the times of single checks add up to more than the run.
Within the run, the specification table took 275 s: the level, margin, bias and group benches
at 2 corners and 4 temperatures, and the margin bench again for 30 mismatch samples at each
temperature at tt. The group bench holds each state for 300 ns, so that the charge window spans
five time constants of VBP on its hold capacitors, and runs 48 gates under test with their
drivers and loads. Logic took 120 s, abutment 26 s and DRC 14 s. The four planted faults took
130 s together, about a third of the run, against 7 s for the other three in the previous record,
so nearly all of it is biascap_missing, which runs the group bench at every corner and
temperature. It was caught at 7.71% (ss, -40 C) with one capacitor left. The tcltest suite grew to 54 s with tests/group_rail.test,
which runs the group bench once on the extracted cells.

The previous record, CI of commit 4a99f80 on 2 cores, took 203 s in all and 177 s for the
signoff run, before the group bench gained its kit-driven group, its capacitors and its longer
holds.

ngspice starts a second thread for the kit's OSDI models unless it is told otherwise, because
`-D num_threads=1` on the command line does not reach them. With the default wait policy, two
runs on two cores spun against each other and the fits took 82 s in an earlier run of CI on
2 cores (commit 7ac8afc). The benches under signoff (`[spice] options` of
signoff/sg13g2_csl.toml), the decks of size/fit.tcl and size/stack.tcl and the test helpers
set `.options num_threads=1`, and study/group/run.py writes `set num_threads=1` into the
.spiceinit of each run. All of them also run ngspice with OMP_WAIT_POLICY=passive. A run
without the option takes about 1.4 cores.

## Abutment

signoff reported "no violation on 115 side-by-side junctions in 15 rows" for the five row cells
and the three kit cells it adds on the CoreSite (CI of 5370e59). Above and below, each cell meets itself and a
sample of the others, in rows that share rails. The plan's estimate of 640 ordered junctions for
ten row cells and three kit cells is for the full library and will be checked when those cells
exist.
