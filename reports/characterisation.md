# Flowell characterisation report

This report covers sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8
and sky130_fd_sc_hd__lpflow_clkinvkapwr_4 at the six corners of `config/flowell.toml`. Every
figure in sections 1 to 5 comes from one run: `.ci/run` on a clean clone of commit 1be35ec with
an empty HOME, which characterised the three cells afresh with no cache, ran `make crosscheck`
and `make check-ccs` and then `signoff run signoff/flowell.toml` (verdict SIGNOFF OPEN, every
failing item on the pending list). The accuracy, crosscheck, playback and receiver tables were
printed by `scripts/report-figures` from that run's `build/signoff/flowell/report.json`,
`build/crosscheck/`, `build/check-ccs/` and its own output, and the leakage and energy values
were read from its merged libraries and leakage session log.

## 1. Bias settings

The wells are biased as VNB = VGND − Vrbb and VPB = VPWR + Vrbb, with VPWR = KAPWR = 1.80 V
and VGND = 0 V. The kit's device documentation gives the model range as VBS from +0.3 V to
−1.95 V for sky130_fd_pr__nfet_01v8 and from −0.1 V to +1.95 V for
sky130_fd_pr__pfet_01v8_hvt, with VDS and VGS up to 1.95 V. In the three kapwr cells every
nfet has its source on VGND and every pfet has its source on KAPWR, so the body-to-source
voltages are as shown in the following table, and each lies inside that range.

| Vrbb (V) | nfet VBS (V) | pfet VBS (V) | largest drain-to-body reverse bias (V) |
|---:|---:|---:|---:|
| 0.00 | 0.00 | 0.00 | 1.80 |
| 0.30 | −0.30 | +0.30 | 2.10 |
| 0.60 | −0.60 | +0.60 | 2.40 |

The cell leakage written for each corner is shown in the following table. It is the power
from all five sources, the wells included. At 125 C reverse bias lowers the leakage of every
cell by a factor of 6 or more at 0.6 V. At 27 C the subthreshold current is already small, and
the largest current in the output-low state flows from VPB into the drains of the off pfets,
which the bias raises (9.07 pA at 0 V and 20.9 pA at 0.6 V in lpflow_clkinvkapwr_4, from the
run's leakage session log), so the leakage rises. This is the competition between
subthreshold and junction leakage that the reverse-body-bias paper describes (*Effectiveness
of Reverse Body Bias for Leakage Control in Scaled Dual Vt CMOS ICs*, section 2).

| corner | lpflow_clkbufkapwr_1 (pW) | lpflow_clkbufkapwr_8 (pW) | lpflow_clkinvkapwr_4 (pW) |
|---|---:|---:|---:|
| tt_027C_1v80 | 2.81 | 14.1 | 8.36 |
| tt_027C_1v80_rbb0v30 | 4.90 | 25.1 | 15.0 |
| tt_027C_1v80_rbb0v60 | 8.18 | 42.1 | 25.2 |
| tt_125C_1v80 | 91.2 | 399 | 222 |
| tt_125C_1v80_rbb0v30 | 25.0 | 106 | 59.3 |
| tt_125C_1v80_rbb0v60 | 14.2 | 63.8 | 36.9 |

The isolation cells have series pull-up stacks whose lower pfets take their source from the
stack node rather than from VPWR. Where both devices of a stack are off, the leakage check's
run at 7fb3945 found the stack node of lpflow_isobufsrc_2 (`a_27_297#`) at 0.384 V to 0.448 V
at 27 C and 0.290 V to 0.317 V at 125 C, and that of lpflow_inputiso1p_1 (`a_150_297#`) at
0.404 V to 0.470 V and 0.289 V to 0.306 V. The lower pfets then see VBS = VPB minus that node,
up to 1.95 V at 27 C with 0.6 V of reverse bias, which is the end of the documented range, and
up to 2.11 V at 125 C with 0.6 V, which lies 0.16 V beyond it. The results of these two cells at
tt_125C_1v80_rbb0v60 carry that caveat. Note that a device with both terminals at the far rail
sees |VBS| = VPWR + Vrbb, which is 2.40 V at 0.6 V. None of the five cells has such a device. The pass devices of
lpflow_inputisolatch_1 do, which puts them outside the documented VBS range when they are
off, and the results of that cell must carry this caveat when it is characterised.

## 2. Accuracy

The worst delay or slew item of signoff's `arcs` check at each corner is shown in the
following table. Each item is a table value against a fresh ngspice run, at one grid point or
one point between grid points, and its bound is 5% or 2 ps, whichever is larger.

| corner | items | worst item | error (%) | error (ps) | share of bound |
|---|---:|---|---:|---:|---:|
| tt_027C_1v80 | 24 | lpflow_clkbufkapwr_8 slew A→X rise, between points | 1.62 | 3.91 | 0.32 |
| tt_027C_1v80_rbb0v30 | 24 | lpflow_clkinvkapwr_4 delay A→Y fall, between points | 2.19 | 0.48 | 0.24 |
| tt_027C_1v80_rbb0v60 | 24 | lpflow_clkbufkapwr_1 delay A→X rise, between points | 1.98 | 1.79 | 0.40 |
| tt_125C_1v80 | 24 | lpflow_clkbufkapwr_1 delay A→X fall, between points | 1.90 | 1.95 | 0.38 |
| tt_125C_1v80_rbb0v30 | 24 | lpflow_clkbufkapwr_8 slew A→X rise, between points | 1.99 | 4.75 | 0.40 |
| tt_125C_1v80_rbb0v60 | 24 | lpflow_clkinvkapwr_4 slew A→Y fall, between points | 1.09 | 0.45 | 0.22 |

The median error of the delays and slews of tt_027C_1v80 against the kit's tt_025C_1v80
tables was 12.05% with the three cells, against a bound of 25% for plain netlists. The other
five corners have no kit table to compare with.

## 3. Internal power and leakage checks

The internal energy of each arc is the energy from all five sources over the edge's window,
less the leakage of the states before and after the output's 50% crossing and, on a rising
output, less the charge given to the load at the rail's voltage. The written values at the
middle grid point of each table are shown in the following table, in pJ.

| cell | slew (ns) | load (pF) | corner | rise_power | fall_power |
|---|---:|---:|---|---:|---:|
| lpflow_clkbufkapwr_1 | 0.282311 | 0.00809106 | tt_027C_1v80 | 0.00234929 | 0.00780164 |
| lpflow_clkbufkapwr_1 | 0.282311 | 0.00809106 | tt_125C_1v80_rbb0v60 | 0.00238114 | 0.00777077 |
| lpflow_clkbufkapwr_8 | 0.282311 | 0.0217982 | tt_027C_1v80 | 0.0298091 | 0.0364809 |
| lpflow_clkbufkapwr_8 | 0.282311 | 0.0217982 | tt_125C_1v80_rbb0v60 | 0.0295225 | 0.0358073 |
| lpflow_clkinvkapwr_4 | 0.282311 | 0.0198068 | tt_027C_1v80 | 0.0239655 | −0.0124341 |
| lpflow_clkinvkapwr_4 | 0.282311 | 0.0198068 | tt_125C_1v80_rbb0v60 | 0.0239944 | −0.0123197 |

The fall_power of lpflow_clkinvkapwr_4 is negative at every point. As the input rises, the
input source drives charge through the gate capacitance of the six pfets into KAPWR, so the
supplies take back more energy during that edge than the short-circuit current costs them. The
rise edge carries the same charge the other way, and signoff's energy items, which sum the two
edges of a pin, agree with the library within 0.9% at every corner (worst
lpflow_clkinvkapwr_4 at tt_027C_1v80_rbb0v30, 11.33 fJ against 11.23 fJ).

The worst row of each own check at each corner is shown in the following table. The energy
check simulates both edges of every arc again at the middle grid point of its written tables,
and the leakage check simulates every device of the cell alone at the rail levels of each
state.

| figure | corner | rows | worst row | error (%) | bound (%) |
|---|---|---:|---|---:|---:|
| energy | tt_027C_1v80 | 6 | lpflow_clkinvkapwr_4 A→Y fall_power | 0.014 | 2 |
| energy | tt_027C_1v80_rbb0v30 | 6 | lpflow_clkbufkapwr_1 A→X rise_power | 0.016 | 2 |
| energy | tt_027C_1v80_rbb0v60 | 6 | lpflow_clkbufkapwr_8 A→X fall_power | 0.028 | 2 |
| energy | tt_125C_1v80 | 6 | lpflow_clkinvkapwr_4 A→Y fall_power | 0.009 | 2 |
| energy | tt_125C_1v80_rbb0v30 | 6 | lpflow_clkbufkapwr_1 A→X fall_power | 0.008 | 2 |
| energy | tt_125C_1v80_rbb0v60 | 6 | lpflow_clkbufkapwr_8 A→X rise_power | 0.004 | 2 |
| leakage | tt_027C_1v80 | 9 | lpflow_clkbufkapwr_8 state A | 0.004 | 10 |
| leakage | tt_027C_1v80_rbb0v30 | 9 | lpflow_clkinvkapwr_4 state !A | 0.005 | 10 |
| leakage | tt_027C_1v80_rbb0v60 | 9 | lpflow_clkinvkapwr_4 state !A | 0.165 | 10 |
| leakage | tt_125C_1v80 | 9 | lpflow_clkbufkapwr_1 state !A | 0.000 | 10 |
| leakage | tt_125C_1v80_rbb0v30 | 9 | lpflow_clkbufkapwr_8 state !A | 0.001 | 10 |
| leakage | tt_125C_1v80_rbb0v60 | 9 | lpflow_clkinvkapwr_4 state !A | 0.006 | 10 |

In lpflow_clkinvkapwr_4 at !A and 27 C the off devices give only 80% (0.3 V) and 67% (0.6 V)
of the state's leakage. The rest is junction leakage of the six on pfets between VPB and their
drains and sources, so the leakage check sums every device, not the off devices alone (design
review finding R18). In every other row the off devices give 99% or more.

The test `CheckEnergyNgspice.DoubledRisePowerFailsAndTheSameFallPowerPasses` holds one
point to a hand estimate: lpflow_clkbufkapwr_1 at 0.282311 ns and 0.0517641 pF, 27 C with
0.6 V of reverse bias, rising output. The load's C·V² is 0.167716 pJ, the energy charged into
the load in ngspice is within 1% of it, the supplies give between 1.0 and 1.25 times it, and
the internal energy is positive and below a quarter of it, so a factor of 2 in the load term
or the supply term fails.

## 4. Output current and receiver capacitance

Every timing group carries one output current vector a grid point and edge, taken from the
same transient as the point's delay. A vector runs on the input ramp's time axis from where
0.5% of C·ΔV has flowed to where 0.5% remains, and holds the fewest points found whose
running charge stays within 0.5% of C·ΔV at every sample. The vectors of
lpflow_clkbufkapwr_1 hold 8 to 29 points (mean 12.8), those of lpflow_clkbufkapwr_8 10 to 21
(14.1) and those of lpflow_clkinvkapwr_4 7 to 28 (11.5), against a limit of 40.

`make check-ccs` played every vector of the three cells, 598 a corner and 3,588 in all, as a
PWL current into its own load in ngspice. Every vector passed. The worst vector of each
corner is shown in the following table, with the error of its 50% crossing after
`reference_time` against the same point's `cell_rise` or `cell_fall`, and the worst charge
error. The bounds are 5% or 2 ps, whichever is larger, and 2% of C·ΔV.

| corner | vectors | worst delay | error (ps) | error (%) | share of bound | worst charge (%) | status |
|---|---:|---|---:|---:|---:|---|---|
| tt_027C_1v80 | 598 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00375738 | +1.02 | 3.46 | 0.51 | 1.22 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v30 | 598 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00170445 | +0.99 | 2.72 | 0.49 | 1.28 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v60 | 598 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.0005 | +1.09 | 2.59 | 0.52 | 1.25 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80 | 598 | lpflow_clkbufkapwr_1 A>X rise at slew 1.07537 load 0.13093 | +21.73 | 1.82 | 0.36 | 1.19 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v30 | 598 | lpflow_clkbufkapwr_1 A>X rise at slew 1.07537 load 0.13093 | +23.32 | 1.81 | 0.36 | 1.21 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v60 | 598 | lpflow_clkbufkapwr_1 A>X rise at slew 0.01 load 0.13093 | +22.61 | 1.77 | 0.35 | 1.26 (lpflow_clkinvkapwr_4 A>Y fall) | pass |

The worst played delay of every corner, arc and edge is late, and the charge errors lie near
1%. The vector starts where 0.5% of C·ΔV has already flowed and ends where 0.5% remains, and
the playback integrates it from the start rail, as OpenSTA does. The largest share of the
bound, 0.52, is lpflow_clkinvkapwr_4 A→Y fall at the last slew (1.5 ns) and the lightest
loads, where the delay is about 30 ps to 42 ps and the 2 ps floor sets the bound. The failing
case of finding R1 of *Flowell design review*, the same arc at 1.5 ns and 0.5 fF, is among the
vectors played, and it passes at every corner.

The receiver capacitance check drives each input pin from the kit's ramp at the first slew of
the index through 5 kohm, and compares the source-to-pin delay and the pin's 50%-to-90% time
with those of the same driver into C1 and C2, interpolated at the pin's own 20%-to-80% time.
The tables of all three cells miss its 3% bound at every corner, so `flowell characterise`
left them out of every library, and `signoff/pending` lists them under
`ccs:receiver_capacitance`. The worst errors of each corner are shown in the following table.

| corner | pins left out | worst delay error (%) | worst 50%-to-90% error (%) |
|---|---:|---|---|
| tt_027C_1v80 | 3 | 3.02 (lpflow_clkbufkapwr_1 A fall) | 23.11 (lpflow_clkinvkapwr_4 A fall) |
| tt_027C_1v80_rbb0v30 | 3 | 2.93 (lpflow_clkbufkapwr_1 A fall) | 26.99 (lpflow_clkinvkapwr_4 A fall) |
| tt_027C_1v80_rbb0v60 | 3 | 2.66 (lpflow_clkbufkapwr_1 A fall) | 30.27 (lpflow_clkinvkapwr_4 A fall) |
| tt_125C_1v80 | 3 | 3.46 (lpflow_clkbufkapwr_1 A fall) | 13.66 (lpflow_clkinvkapwr_4 A fall) |
| tt_125C_1v80_rbb0v30 | 3 | 3.74 (lpflow_clkbufkapwr_1 A fall) | 18.00 (lpflow_clkinvkapwr_4 A fall) |
| tt_125C_1v80_rbb0v60 | 3 | 3.84 (lpflow_clkbufkapwr_1 A fall) | 21.76 (lpflow_clkinvkapwr_4 A fall) |

C1 sets the delay, which the model meets within 3.84%. C2 sets the 50%-to-90% time, which
misses by up to 3.9% on lpflow_clkbufkapwr_8, 11.6% on lpflow_clkbufkapwr_1 and 30.3% on
lpflow_clkinvkapwr_4. The charge that the output's swing draws through the gate-to-drain
capacitance of the input devices flows at other times on a 5 kohm edge than on the ramp that
measures C2, and a single C2 over the second half of the swing can't hold both. Taking C2 to
the end of the window, with the charge that flows after the ramp, gave 13% to 37% on the
buffers instead. Note that OpenSTA 3.1.0 reads pin-level receiver capacitance without a message
but none of its delay calculators uses it.

## 5. Grids

The grids of lpflow_clkbufkapwr_1 and lpflow_clkinvkapwr_4 were committed in 4ae2f41, that of
lpflow_clkbufkapwr_8 in 427c9aa and those of lpflow_isobufsrc_2 and lpflow_inputiso1p_1 in
2255f4f. Each was made by `flowell refine` (the command that `make grids` runs) from the kit's
index, with `--jobs 3` or `--jobs 6`; the two isolation cells were refined by the binary of
009b0c0. Their worst probe between grid points, against bilinear interpolation, is shown in
the following table, as each run recorded it in `config/grids/`.

| cell | grid (slews × loads) | rounds | worst probe | error (%) | error (ps) | share of bound |
|---|---|---:|---|---:|---:|---:|
| lpflow_clkbufkapwr_1 | 9 × 7 | 1 | tt_027C_1v80 cell_rise | 2.31 | 1.73 | 0.46 |
| lpflow_clkbufkapwr_8 | 10 × 8 | 2 | tt_027C_1v80 fall_transition | 2.33 | 3.91 | 0.47 |
| lpflow_clkinvkapwr_4 | 12 × 13 | 3 | tt_027C_1v80 cell_fall | 2.89 | 6.65 | 0.58 |
| lpflow_isobufsrc_2 | 13 × 12 | 2 | tt_027C_1v80 SLEEP→X cell_fall | 2.82 | 0.88 | 0.44 |
| lpflow_inputiso1p_1 | 10 × 7 | 1 | tt_125C_1v80 A→X cell_rise | 2.50 | 2.72 | 0.50 |

The record of lpflow_isobufsrc_2 is the case of finding R10 of *Flowell design review*. The
refinement added six slews, the most it may add on one axis, and five loads, and its worst
probe of SLEEP→X fall, in the last slew interval (1.075 ns to 1.5 ns), is 0.44 of the bound.
No grid holds a miss, so no table of the two cells is left out.

The windows of the timing points now run until the output is within 0.5% of its final rail.
The delays and slews of the committed samples moved by at most 0.084% (0.05 ps) against the
samples built with the earlier 80% windows, so the grids were not refined again.

## 6. Performance

The time of each stage of the run named above is shown in the following table, on 2 cores,
beside the run of the previous report (`.ci/run` at commit dc8f086, before the CCS data).

| stage | dc8f086 (minutes) | 1be35ec (minutes) |
|---|---:|---:|
| test | 4.3 | 6.7 |
| characterise | 5.8 | 8.6 |
| crosscheck | 0.6 | 0.8 |
| check-ccs | | 1.7 |
| signoff, with its faults | 4.7 (bias_sign) | 13.5 (bias_sign, ccs_time_ps, ccs_swap_edges) |
| whole run | 15.4 | 31.3 |

The characterisation stage grew by 2.8 minutes. The timing sessions now sample the output
current in the same transient, the input sessions run every slew of the index instead of one,
and each cell runs the receiver check on the tables it has measured. The run printed 125,
354 and 352 session-seconds for lpflow_clkbufkapwr_1, lpflow_clkbufkapwr_8 and
lpflow_clkinvkapwr_4. The tests run on both cores now (`ctest -j 2`), and the new tests that
run ngspice, such as `CheckReceiverNgspice.*` at 12 s to 30 s each in that run, add the most to that stage. Each
planted CCS fault rebuilds `flowell`, writes the libraries again from the cache and runs
`make check-ccs`, which is most of signoff's added time. The whole run stays within the
45 minutes that the plan allows on 2 cores.

`make bench` at commit dc8f086 (`reports/bench.md`) characterised the three cells on one core
at 6.69 points a second over all sessions (7.39 in the timing sessions) in 9.12 core-minutes,
of which loading models took 15.5%. The run started while the machine's load average was
3.88, which the figures include. It was not run again for this report. Each point of a timing
session frees its plots, because ngspice's commands slow as plots pile up. Before that change,
`make bench` at commit 0eec2b8 ran the timing session of lpflow_clkinvkapwr_4 in 815 s on one
core (that run wrote no report, because of a fault in the script since mended), while at
dc8f086 the timing sessions of all three cells took 485 s together.
