# CI timing

CI must end within 60 minutes on a 2-core machine, with room for the master, the phase generator, the bias block and the block's lock transient still to come. We hold pytest within 10 minutes and sign-off within 30, and CI within 40 in all.

## Stage times

.ci/run prints each stage's time at its end, from a clean clone with an empty HOME. The 2-core runs were pinned with `taskset -c 0,1` on an 8-core machine.

| stage | 073173b, 2 cores | a60e2a3, 2 cores | d3ba476, 8 cores |
| --- | --- | --- | --- |
| venv | not timed | 55 s | 48 s |
| build | not timed | 35 s | 30 s |
| tests | 925 s (pytest's own time) | 465 s | 245 s |
| klvs | not timed | 96 s | 92 s |
| layout-check | not timed | 4 s | 3 s |
| signoff | not timed | 889 s | 332 s |
| CI in all | 2,796 s | 1,544 s | 750 s |

Signoff's checks, from its own report:

| check | 073173b, 2 cores | a60e2a3, 2 cores | d3ba476, 8 cores |
| --- | --- | --- | --- |
| drc, lvs, pex, side by side | 19, 25, 36 s | 28, 28, 37 s | 20, 5, 14 s |
| spec | 1,145 s | 617 s | 162 s |
| faults | 556 s | 271 s | 169 s |

All three runs end SIGNOFF OPEN with 42 of 57 spec items and the same signoff/pending, and faults 3 of 3. The 073173b figures are from our 2-core run of that commit. An earlier record of the same commit on 2 cores gives 3,927 s, from a run we did not repeat.

## Tests

- The sizing check reran the whole search with ngspice in every test run (788 s at 073173b). `make sizing` now writes the log of every pair sweep it runs to tests/cases/sizing, named by a digest of its deck, and the tests rerun the sizing on those logs. A deck without its log fails. The files the check compares are byte for byte what `make sizing` writes.
- Within one sizing run the solved table points, the built stacks and the locks are kept, and the search takes one worker a core that the process may run on.
- Tests that run ngspice carry the marker `ngspice`. They hold a simulation against a hand value or a second simulation at one point. `make test-quick` runs the rest.

## Benches

Each bench's minutes are about three times its slowest run on 2 cores or more, and never under 1. The table is written by `benches/bench_times.py build/signoff/puddle/spec` from the a60e2a3 run above. Run time is the sum over a bench's runs, from each deck's writing to its last log, so runs that waited for a core count their wait too.

| bench | runs | run time at 073173b (s) | run time at a60e2a3 (s) | slowest run at a60e2a3 (s) | minutes, before and now |
| --- | --- | --- | --- | --- | --- |
| pair | 45 | 85 | 95 | 13.0 | 2, 1 |
| mirror | 45 | 100 | 112 | 3.4 | 2, 1 |
| string | 45 | 14 | 15 | 0.4 | 1, 1 |
| cap | 5 | 2 | 2 | 0.4 | 1, 1 |
| cap_sigma | 40 | 15 | 12 | 0.4 | 1, 1 |
| mos_cap | 5 | 2 | 2 | 0.6 | 2, 1 |
| mim | 5 | 2 | 2 | 0.4 | 1, 1 |
| gm_cell | 20 | 42 | 48 | 5.6 | 10, 1 |
| gm_phase | 15 | 35 | 40 | 3.3 | 10, 1 |
| cmfb | 15 | 39 | 39 | 3.5 | 10, 1 |
| cmfb_start | 15 | 449 | 126 | 9.1 | 10, 1 |
| gm_cell_x3 | 15 | 155 | 135 | 11.9 | 20, 1 |
| cmfb_x3 | 15 | 469 | 193 | 16.0 | 20, 4 |
| gmc_integrator | 15 | 40 | 35 | 2.7 | 10, 1 |
| gmc_filter | 5 | 706 | 300 | 61.3 | 20, 3 |

What changed in the decks:

- gmc_filter searches in four steps at 20 points a decade, reads the response at the scale the last step gives at 40 points a decade, and runs three periods of the HD3 tone, read over the last one, at 200 steps a period.
- cmfb_start lets ngspice step up to 5 ns in its 5 us start-up, where it stepped at 1 ns.
- cmfb and cmfb_x3 read the broken lines in the voltage injection's AC run, since the two cells share only ideal sources and the servos' held gates. That saves one operating point a run.
- gm_cell_x3 reads its gains at 1 kHz and its lag at f0 from one AC run of three points.

cmfb_x3's minutes keep room for an extraction whose operating points at ss_125 need gmin stepping, as the 073173b one did. There each run took 86 to 100 s with four operating points.

## Figures against 073173b

- benches/replay.sh reruns today's decks and posts on the runs and extractions of a sign-off, and benches/rework_figures.py writes every row's figure at every run before and after into tests/cases/rework_figures.csv. For the 073173b runs, 851 of 895 figures print the same. gmc_filter's f0, Q, tail, deviation and HD3 and cmfb_start's two rows moved, the largest by 0.029% in f0, 3.3e-5 in Q, 0.0011 dB in HD3 and 0.43 ns in settling. The search and the response now read f0 on coarser grids, HD3 is read over another period, and the settling crossing is interpolated between longer steps.
- tests/cases/signoff_values_073173b.csv and signoff_values_a60e2a3.csv are signoff's spec/values.csv of the two runs above. Every one of the 349 figures is in both, and the farthest moved by 0.19% of its row's band (cmfb_x3_pm at ss_125 and 0.4 times), which holds the extraction's spread between runs too.
- tests/test_rework_figures.py holds both files to 1% of each row's band, or for a one-sided row to 1% of the larger of its limit and its figure.
