# Flowell benchmark

This report was written by `make bench` (`scripts/bench`) at commit 5ae1ef7, started 2026-12-21 11:23 UTC,
on one core of AMD EPYC. It characterised the 6 cells of `config/flowell.toml` at every
corner with an empty cache, one cell after another, each with `flowell characterise --jobs 1`,
so a session takes one core. The seconds are the elapsed time of each session, and the load
average of the machine was 3.07 when the run started. Model loading is the netlist loading
time that each session printed (`rusage netloadtime`), which covers the kit models and the
cell netlist.

The figures of each session kind are listed in the following table.

| session kind | sessions | points | seconds | points a second | core-minutes | model loading (s) |
|---|---:|---:|---:|---:|---:|---:|
| timing | 12 | 10356 | 1517.1 | 6.83 | 25.29 | 17.3 |
| input | 9 | 1116 | 133.7 | 8.35 | 2.23 | 2.8 |
| leakage | 6 | 120 | 12.3 | 9.76 | 0.20 | 1.8 |
| constraint | 5 | 2665 | 282.7 | 9.43 | 4.71 | 1.1 |
| all | 32 | 14257 | 1945.8 | 7.33 | 32.43 | 23.0 |

Loading models took 1.2% of the CPU time of the library build.

## CI stage tables

The stage tables below are copied by `scripts/bench --stages` from the logs of `.ci/run`,
each run on a clean clone with an empty HOME.

`taskset -c 0-1 .ci/run` at commit 5ae1ef7 ran 2 workers (nproc) on cores 0-1 of 8. Its stages took these minutes.

| stage | minutes | result |
|---|---:|---|
| deps | 0.0 | pass |
| test | 6.4 | pass |
| characterise | 17.1 | pass |
| crosscheck | 0.6 | pass |
| check-ccs | 1.6 | pass |
| signoff | 2.2 | pass |
| whole run | 27.9 | |

Its characterisation sessions took 32.9 session-minutes, the sum of every session's elapsed time.

`.ci/run` at commit 0e3fd37 ran 8 workers (nproc) on cores 0-7 of 8. Its stages took these minutes.

| stage | minutes | result |
|---|---:|---|
| deps | 0.0 | pass |
| test | 2.6 | pass |
| characterise | 9.5 | pass |
| crosscheck | 0.6 | pass |
| check-ccs | 1.3 | pass |
| signoff | 1.9 | pass |
| whole run | 15.9 | |

Its characterisation sessions took 35.3 session-minutes, the sum of every session's elapsed time.
