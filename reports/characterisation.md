# Flowell characterisation report

This report covers sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8
and sky130_fd_sc_hd__lpflow_clkinvkapwr_4 at the six corners of `config/flowell.toml`. Every
figure in sections 1 to 4 comes from one run: `.ci/run` on a clean clone of commit dc8f086 with
an empty HOME, which characterised the three cells afresh with no cache, ran `make crosscheck`
and then `signoff run signoff/flowell.toml` (verdict SIGNOFF OPEN, every failing item on the
pending list). The accuracy and crosscheck tables were printed by `scripts/report-figures` from
that run's `build/signoff/flowell/report.json` and `build/crosscheck/`, and the leakage and
energy values were read from its merged libraries and leakage session log.

## 1. Bias settings

The wells are biased as VNB = VGND − Vrbb and VPB = VPWR + Vrbb, with VPWR = KAPWR = 1.80 V
and VGND = 0 V. The kit's device documentation gives the model range as VBS from +0.3 V to
−1.95 V for sky130_fd_pr__nfet_01v8 and from −0.1 V to +1.95 V for
sky130_fd_pr__pfet_01v8_hvt, with VDS and VGS up to 1.95 V. In all three cells every nfet has
its source on VGND and every pfet has its source on KAPWR, so the body-to-source voltages are
as shown in the following table, and each lies inside that range.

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

Note that a device with both terminals at the far rail sees |VBS| = VPWR + Vrbb, which is
2.40 V at 0.6 V. None of the three cells has such a device. The pass devices of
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

## 4. Grids

The grids of lpflow_clkbufkapwr_1 and lpflow_clkinvkapwr_4 were committed in 4ae2f41 and that
of lpflow_clkbufkapwr_8 in 427c9aa, each made by `flowell refine` (the command that
`make grids` runs) from the kit's index, with `--jobs 3` and `--jobs 6`. Their worst probe
between grid points, against bilinear interpolation, is shown in the following table, as each
run recorded it in `config/grids/`.

| cell | grid (slews × loads) | rounds | worst probe | error (%) | error (ps) | share of bound |
|---|---|---:|---|---:|---:|---:|
| lpflow_clkbufkapwr_1 | 9 × 7 | 1 | tt_027C_1v80 cell_rise | 2.31 | 1.73 | 0.46 |
| lpflow_clkbufkapwr_8 | 10 × 8 | 2 | tt_027C_1v80 fall_transition | 2.33 | 3.91 | 0.47 |
| lpflow_clkinvkapwr_4 | 12 × 13 | 3 | tt_027C_1v80 cell_fall | 2.89 | 6.65 | 0.58 |

The windows of the timing points now run until the output is within 0.5% of its final rail.
The delays and slews of the committed samples moved by at most 0.084% (0.05 ps) against the
samples built with the earlier 80% windows, so the grids were not refined again.

## 5. Performance

The time of each stage of the run named above is shown in the following table, from its
stage table, on 2 cores.

| stage | minutes |
|---|---:|
| test | 4.3 |
| characterise | 5.8 |
| crosscheck | 0.6 |
| signoff, with the bias_sign fault | 4.7 |

`make bench` at commit dc8f086 (`reports/bench.md`) characterised the three cells on one core
at 6.69 points a second over all sessions (7.39 in the timing sessions) in 9.12 core-minutes,
of which loading models took 15.5%. The run started while the machine's load average was
3.88, which the figures include. Each point of a timing session now frees its plots, because
ngspice's commands slow as plots pile up. Before that change, `make bench` at commit 0eec2b8
ran the timing session of lpflow_clkinvkapwr_4 in 815 s on one core (that run wrote no report,
because of a fault in the script since mended), while at dc8f086 the timing sessions of all
three cells took 485 s together.
