# Runtime

CI was run on a clean clone of commit 84ad03b with `CI=true HOME=$(mktemp -d) bash .ci/run`,
restricted to 2 cores with `taskset -c 0,1` (nproc reported 2). The whole run took 2587 s of
`make test` (43 min 8 s of wall time with the set-up) against the limit of 60 minutes. The step
times are those that .ci/run and the Makefile print.

| step | wall time | budget on 2 cores |
|---|---|---|
| cell build and extraction, 8 cells, sg13g2_inv_1 and sg13g2_nand2_1 (Magic, `signoff extract`) | 8 s | 3 min |
| tcltest suite (tests/all.tcl, 299 tests) | 350 s | 3 min |
| fits of sg13_lv_nmos and the stack factors (size/fit.tcl, 8 ngspice runs; size/stack.tcl, 1 run) | 2 s | not in the plan |
| drive range check (`make drives`: 4 cells built, signoff drc, lvs and lef) | 27 s | not in the plan |
| characterisation, 8 cells at tt and ss (`make fresh-liberty`, 16 workers, 2 at a time) | 391 s | 10 min |
| `signoff run signoff/sg13g2_csl.toml`, whole, with the planted faults | 1809 s | 35 min |
| routed block | not built yet | 5 min |

The tcltest suite is over its share. Its longest files are tests/group.test (89 s) and
tests/noise.test (88 s), each of which runs its bench on stand-ins and, for the noise bench, once
on the extracted cells; tests/group_rail.test takes 43 s (times of single files on 8 cores).

Characterisation runs one ngspice worker for each cell and corner, each in a run folder of its
own under build/char: a DC run of every input state, the VBP capacitance and the driving gate's
levels, then one run for each arc, 49 grid points of two edges each. csl_nand3_1, with three
arcs, takes about 2.5 minutes of one core at each corner, so the last workers set the time. On 8
cores the same step took 176 s (`make test` on commit 9224011).

signoff runs its checks side by side, so the times of single checks add up to more than the run.
Within the run, the specification table took 1366 s: the level, margin, bias, group and noise
benches at 2 corners and 4 temperatures, and the margin bench again for 30 mismatch samples at
each temperature at tt. The arcs check, which simulates again at least one grid point of every
arc, the sharpest bend of each table, the pin capacitances, leakage states and energies of the
six logic cells at both corners, took 498 s, and logic 464 s, both alongside the specification
table. The four planted faults took 442 s together, nearly all of it biascap_missing, which runs
the group bench at every corner and temperature. The noise bench takes 18 s to 40 s of one core
for each corner and temperature.

The run before, CI of commit 045416c on 2 cores, took 2774 s of `make test`: 327 s for the
suite, 449 s for characterisation and 1965 s for the signoff run. The record before that, CI of
commit 62a07fa on 2 cores, took 851 s of `make test` and 737 s for the
signoff run, before the Liberty, its arcs check and the noise bench. An earlier record, CI of
commit 5370e59 on 2 cores, took 476 s in all and 407 s for the signoff run.

ngspice starts a second thread for the kit's OSDI models unless it is told otherwise, because
`-D num_threads=1` on the command line does not reach them. With the default wait policy, two
runs on two cores spun against each other and the fits took 82 s in an earlier run of CI on
2 cores (commit 7ac8afc). The benches under signoff (`[spice] options` of
signoff/sg13g2_csl.toml), the decks of size/fit.tcl, size/stack.tcl and char/char.tcl and the
test helpers set `.options num_threads=1`, and study/group/run.py writes `set num_threads=1`
into the .spiceinit of each run. All of them also run ngspice with OMP_WAIT_POLICY=passive. A
run without the option takes about 1.4 cores.

## Abutment

signoff reported "no violation on 232 side-by-side junctions in 20 rows" for the eight row
cells and the three kit cells it adds on the CoreSite (CI of 62a07fa). Above and below, each cell meets itself and a
sample of the others, in rows that share rails. The plan's estimate of 640 ordered junctions for
ten row cells and three kit cells is for the full library and will be checked when those cells
exist.
