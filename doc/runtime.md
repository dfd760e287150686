# Runtime

CI was run on a clean clone of commit 62a07fa with `CI=true HOME=$(mktemp -d) bash .ci/run`,
restricted to 2 cores with `taskset -c 0,1` (nproc reported 2). The whole run took 851 s of
`make test` (14 min 12 s of wall time with the set-up) against the budget of 60 minutes. The
step times are those that .ci/run and the Makefile print.

| step | wall time | budget on 2 cores |
|---|---|---|
| cell build and extraction, 8 cells and sg13g2_inv_1 (Magic, `signoff extract`) | 3 s | 3 min |
| tcltest suite (tests/all.tcl, 196 tests) | 97 s | 3 min |
| fits of sg13_lv_nmos and the stack factors (size/fit.tcl, 8 ngspice runs; size/stack.tcl, 1 run) | 1 s | not in the plan |
| drive range check (`make drives`: 4 cells built, signoff drc, lvs and lef) | 13 s | not in the plan |
| `signoff run signoff/sg13g2_csl.toml`, whole, with the planted faults | 737 s | 35 min |
| characterisation, routed block | not built yet | 10 min, 5 min |

signoff runs its checks side by side, so the times of single checks add up to more than the run.
Within the run, the specification table took 525 s: the level, margin, bias and group benches
at 2 corners and 4 temperatures, and the margin bench again for 30 mismatch samples at each
temperature at tt. The margin bench now sweeps 10 cases (3 inverters and 7 gate inputs) in
2 mV steps, which move no margin by more than 0.6 mV against 1 mV steps and halve the time of a
run. The group bench holds each state for 300 ns and runs 64 gates under test with their
drivers and loads: 16 csl_inv_1 driven by CSL gates, 16 driven by kit cells, 16 mixed CSL gates
and 16 sg13g2_inv_1. Logic took 238 s for six logic cells, abutment 25 s and DRC 28 s. The four
planted faults took 211 s together, nearly all of it biascap_missing, which runs the group bench
at every corner and temperature.

The record before, CI of commit 5370e59 on 2 cores, took 476 s in all and 407 s for the signoff
run, with three logic cells and without the mixed group.

An earlier record, CI of commit 4a99f80 on 2 cores, took 203 s in all and 177 s for the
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

signoff reported "no violation on 232 side-by-side junctions in 20 rows" for the eight row
cells and the three kit cells it adds on the CoreSite (CI of 62a07fa). Above and below, each cell meets itself and a
sample of the others, in rows that share rails. The plan's estimate of 640 ordered junctions for
ten row cells and three kit cells is for the full library and will be checked when those cells
exist.
