# Flowell benchmark

This report was written by `make bench` (`scripts/bench`) at commit dc8f086, started 2026-12-20 13:02 UTC,
on one core of Intel(R) Xeon(R) Processor @ 2.00GHz. It characterised the 3 cells of `config/flowell.toml` at every
corner with an empty cache, one cell after another, each with `flowell characterise --jobs 1`,
so a session takes one core. The seconds are the elapsed time of each session, and the load
average of the machine was 3.88 when the run started. Model loading is the netlist loading
time that each session printed (`rusage netloadtime`), which covers the kit models and the
cell netlist.

The figures of each session kind are listed in the following table.

| session kind | sessions | points | seconds | points a second | core-minutes | model loading (s) |
|---|---:|---:|---:|---:|---:|---:|
| timing | 3 | 3588 | 485.2 | 7.39 | 8.09 | 28.7 |
| input | 3 | 36 | 33.1 | 1.09 | 0.55 | 28.0 |
| leakage | 3 | 36 | 28.6 | 1.26 | 0.48 | 27.9 |
| all | 9 | 3660 | 546.9 | 6.69 | 9.12 | 84.6 |

Loading models took 15.5% of the CPU time of the library build.
