# Flowell characterisation report

This report covers sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8,
sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_isobufsrc_2 and
sky130_fd_sc_hd__lpflow_inputiso1p_1 at the six corners of `config/flowell.toml`. Every figure
in sections 1 to 4 comes from one run: `.ci/run` on a clean clone of commit 542719a with an
empty HOME, which characterised the five cells afresh with no cache, ran `make crosscheck` and
`make check-ccs` and then `signoff run signoff/flowell.toml` (verdict SIGNOFF OPEN, faults 3 of
3, every failing item on the pending list). The run before it, at 1371ea7, wrote libraries,
crosscheck rows and playback rows identical to these byte for byte. The accuracy, crosscheck, playback and receiver tables were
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
from all five sources (four in the isolation cells, which have no KAPWR), the wells included.
At 125 C reverse bias lowers the leakage of every cell by a factor of 4.8 (lpflow_inputiso1p_1)
to 6.4 (lpflow_clkbufkapwr_1) at 0.6 V. At 27 C the subthreshold current is already small, and
the largest current in the output-low state flows from VPB into the drains of the off pfets,
which the bias raises (9.07 pA at 0 V and 20.9 pA at 0.6 V in lpflow_clkinvkapwr_4, from the
run's leakage session log), so the leakage rises. This is the competition between
subthreshold and junction leakage that the reverse-body-bias paper describes (*Effectiveness
of Reverse Body Bias for Leakage Control in Scaled Dual Vt CMOS ICs*, section 2).

| corner | lpflow_clkbufkapwr_1 (pW) | lpflow_clkbufkapwr_8 (pW) | lpflow_clkinvkapwr_4 (pW) | lpflow_isobufsrc_2 (pW) | lpflow_inputiso1p_1 (pW) |
|---|---:|---:|---:|---:|---:|
| tt_027C_1v80 | 2.81 | 14.1 | 8.36 | 5.16 | 3.01 |
| tt_027C_1v80_rbb0v30 | 4.90 | 25.1 | 15.0 | 8.96 | 5.14 |
| tt_027C_1v80_rbb0v60 | 8.18 | 42.1 | 25.2 | 14.9 | 8.54 |
| tt_125C_1v80 | 91.2 | 399 | 222 | 123 | 67.6 |
| tt_125C_1v80_rbb0v30 | 25.0 | 106 | 59.3 | 36.4 | 20.9 |
| tt_125C_1v80_rbb0v60 | 14.2 | 63.8 | 36.9 | 23.9 | 14.1 |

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

The worst delay or slew item of signoff's `arcs` check between grid points at each corner is
shown in the following table. Each item is a table value against a fresh ngspice run, at one
point between grid points, and its bound is 5% or 2 ps, whichever is larger. Signoff also runs
one grid point of every table (56 items a corner with the grid points), and at every corner
the worst of all 56 is the item shown here. Every arc of the isolation cells is timed at the
side state that its `when` gives, and all 192 such items passed.

| corner | items | worst item | error (%) | error (ps) | share of bound | status |
|---|---:|---|---:|---:|---:|---|
| tt_027C_1v80 | 28 | lpflow_clkbufkapwr_8 slew/A-X/rise/between | 1.62 | 3.91 | 0.32 | pass |
| tt_027C_1v80_rbb0v30 | 28 | lpflow_clkinvkapwr_4 delay/A-Y/fall/between | 2.19 | 0.48 | 0.24 | pass |
| tt_027C_1v80_rbb0v60 | 28 | lpflow_clkbufkapwr_1 delay/A-X/rise/between | 1.98 | 1.79 | 0.40 | pass |
| tt_125C_1v80 | 28 | lpflow_clkbufkapwr_1 delay/A-X/fall/between | 1.90 | 1.95 | 0.38 | pass |
| tt_125C_1v80_rbb0v30 | 28 | lpflow_clkbufkapwr_8 slew/A-X/rise/between | 1.99 | 4.75 | 0.40 | pass |
| tt_125C_1v80_rbb0v60 | 28 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.82 | 0.98 | 0.36 | pass |

The worst item between grid points of the two isolation cells alone is shown in the following
table, from the same report.

| corner | items | worst item | error (%) | error (ps) | share of bound | status |
|---|---:|---|---:|---:|---:|---|
| tt_027C_1v80 | 16 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.36 | 0.49 | 0.25 | pass |
| tt_027C_1v80_rbb0v30 | 16 | lpflow_inputiso1p_1 delay/A-X@!SLEEP/fall/between | 0.67 | 4.59 | 0.13 | pass |
| tt_027C_1v80_rbb0v60 | 16 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.45 | 0.97 | 0.29 | pass |
| tt_125C_1v80 | 16 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.54 | 0.92 | 0.31 | pass |
| tt_125C_1v80_rbb0v30 | 16 | lpflow_isobufsrc_2 delay/SLEEP-X@A/fall/between | 0.95 | 3.07 | 0.19 | pass |
| tt_125C_1v80_rbb0v60 | 16 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.82 | 0.98 | 0.36 | pass |

The median error of the delays and slews of tt_027C_1v80 against the kit's tt_025C_1v80
tables was 9.18% with the five cells, against a bound of 25% for plain netlists (12.05% with
the three kapwr cells in the run of the previous report, at 1be35ec). The other five corners
have no kit table to compare with.

## 3. Internal power and leakage checks

The internal energy of each arc is the energy from all five sources over the edge's window,
less the leakage of the states before and after the output's 50% crossing, plus the tail of
any node that the edge leaves between two off paths (*Flowell characterisation method*,
section 3) and, on a rising output, less the charge given to the load at the rail's voltage.
The written values at the middle grid point of each table are shown in the following table,
in pJ.

| cell | arc | slew (ns) | load (pF) | corner | rise_power | fall_power |
|---|---|---:|---:|---|---:|---:|
| lpflow_clkbufkapwr_1 | A→X | 0.282311 | 0.00809106 | tt_027C_1v80 | 0.00234928 | 0.00780164 |
| lpflow_clkbufkapwr_1 | A→X | 0.282311 | 0.00809106 | tt_125C_1v80_rbb0v60 | 0.00238112 | 0.00777076 |
| lpflow_clkbufkapwr_8 | A→X | 0.282311 | 0.0217982 | tt_027C_1v80 | 0.0298091 | 0.0364809 |
| lpflow_clkbufkapwr_8 | A→X | 0.282311 | 0.0217982 | tt_125C_1v80_rbb0v60 | 0.0295224 | 0.0358072 |
| lpflow_clkinvkapwr_4 | A→Y | 0.282311 | 0.0198068 | tt_027C_1v80 | 0.0239653 | −0.0124342 |
| lpflow_clkinvkapwr_4 | A→Y | 0.282311 | 0.0198068 | tt_125C_1v80_rbb0v60 | 0.0239944 | −0.0123198 |
| lpflow_isobufsrc_2 | A→X | 0.282311 | 0.0150691 | tt_027C_1v80 | 0.0105547 | 0.0125109 |
| lpflow_isobufsrc_2 | A→X | 0.282311 | 0.0150691 | tt_125C_1v80_rbb0v60 | 0.0104805 | 0.0121402 |
| lpflow_isobufsrc_2 | SLEEP→X | 0.282311 | 0.0150691 | tt_027C_1v80 | 0.0154148 | −0.000896797 |
| lpflow_isobufsrc_2 | SLEEP→X | 0.282311 | 0.0150691 | tt_125C_1v80_rbb0v60 | 0.0148335 | −0.00042615 |
| lpflow_inputiso1p_1 | A→X | 0.282311 | 0.00907758 | tt_027C_1v80 | 0.0041527 | 0.00761836 |
| lpflow_inputiso1p_1 | A→X | 0.282311 | 0.00907758 | tt_125C_1v80_rbb0v60 | 0.00406219 | 0.00748531 |
| lpflow_inputiso1p_1 | SLEEP→X | 0.282311 | 0.00907758 | tt_027C_1v80 | 0.00470029 | 0.00857818 |
| lpflow_inputiso1p_1 | SLEEP→X | 0.282311 | 0.00907758 | tt_125C_1v80_rbb0v60 | 0.00471593 | 0.00830117 |

The fall_power of lpflow_clkinvkapwr_4 is negative at every point. As the input rises, the
input source drives charge through the gate capacitance of the six pfets into KAPWR, so the
supplies take back more energy during that edge than the short-circuit current costs them. The
rise edge carries the same charge the other way, and signoff's energy items, which sum the two
edges of a pin, agree with the library within 0.9% at every corner (worst
lpflow_clkinvkapwr_4 at tt_027C_1v80_rbb0v30, 11.33 fJ against 11.23 fJ).

The SLEEP→X fall_power of lpflow_isobufsrc_2 is negative for the same reason: SLEEP rises into
the gates of the SLEEP pfets, and VPWR takes back more charge than the short-circuit current
costs. The edge also leaves the stack node `a_27_297#` between two off paths, and VPB charges
its junctions until the node has settled, about 1 ms after the edge at 27 C. In the
characterisation at b2ed6c9 that tail added 0.47 fJ at tt_027C_1v80 to an edge of −1.36 fJ,
and at 46138b2, without it, the energy check missed by 3.5% to 9.9% at every corner
(*Flowell characterisation method*, section 10). The SLEEP→X rise of lpflow_inputiso1p_1 leaves `a_150_297#` the
same way, so every point of those two sessions runs a tail.

The worst row of each own check at each corner is shown in the following table. The energy
check simulates both edges of every arc again at the middle grid point of its written tables,
and the leakage check simulates every device of the cell alone, and each stack of off devices
as one unit, at the rail levels of each state.

| figure | corner | rows | worst row | error (%) | bound (%) | status |
|---|---|---:|---|---:|---:|---|
| energy | tt_027C_1v80 | 14 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.129 | 2 | pass |
| energy | tt_027C_1v80_rbb0v30 | 14 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.096 | 2 | pass |
| energy | tt_027C_1v80_rbb0v60 | 14 | lpflow_isobufsrc_2 A>X fall_power | 0.055 | 2 | pass |
| energy | tt_125C_1v80 | 14 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.118 | 2 | pass |
| energy | tt_125C_1v80_rbb0v30 | 14 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.243 | 2 | pass |
| energy | tt_125C_1v80_rbb0v60 | 14 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.023 | 2 | pass |
| leakage | tt_027C_1v80 | 19 | lpflow_inputiso1p_1 state !A&SLEEP | 0.034 | 10 | pass |
| leakage | tt_027C_1v80_rbb0v30 | 19 | lpflow_inputiso1p_1 state !A&SLEEP | 0.036 | 10 | pass |
| leakage | tt_027C_1v80_rbb0v60 | 19 | lpflow_clkinvkapwr_4 state !A | 0.165 | 10 | pass |
| leakage | tt_125C_1v80 | 19 | lpflow_inputiso1p_1 state !A&!SLEEP | 0.001 | 10 | pass |
| leakage | tt_125C_1v80_rbb0v30 | 19 | lpflow_inputiso1p_1 state !A&!SLEEP | 0.001 | 10 | pass |
| leakage | tt_125C_1v80_rbb0v60 | 19 | lpflow_clkinvkapwr_4 state !A | 0.006 | 10 | pass |

In lpflow_clkinvkapwr_4 at !A and 27 C the off devices give only 80% (0.3 V) and 67% (0.6 V)
of the state's leakage. The rest is junction leakage of the six on pfets between VPB and their
drains and sources, so the leakage check sums every device, not the off devices alone (design
review finding R18). In lpflow_inputiso1p_1 at !A&SLEEP and 27 C they give 97% (0.3 V) and 94%
(0.6 V), and in every other row 99% or more. The off stacks of the isolation cells are
simulated as one unit each, with their inner node free, because that node lies at no rail.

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
(14.1), those of lpflow_clkinvkapwr_4 7 to 28 (11.5), those of lpflow_isobufsrc_2 7 to 30
(12.7) and those of lpflow_inputiso1p_1 8 to 22 (13.2), against a limit of 40.

`make check-ccs` played every vector of the five cells, 1,502 a corner and 9,012 in all, as a
PWL current into its own load in ngspice. Every vector passed. The worst vector of each
corner is shown in the following table, with the error of its 50% crossing after
`reference_time` against the same point's `cell_rise` or `cell_fall`, and the worst charge
error. The bounds are 5% or 2 ps, whichever is larger, and 2% of C·ΔV.

| corner | vectors | worst delay | error (ps) | error (%) | share of bound | worst charge (%) | status |
|---|---:|---|---:|---:|---:|---|---|
| tt_027C_1v80 | 1502 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00375738 | +1.02 | 3.46 | 0.51 | 1.22 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v30 | 1502 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00170445 | +1.05 | 2.88 | 0.53 | 1.28 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v60 | 1502 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.0005 | +1.09 | 2.59 | 0.52 | 1.25 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80 | 1502 | lpflow_inputiso1p_1 A>X rise at slew 1.07537 load 0.164805 | +21.78 | 1.84 | 0.37 | 1.19 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v30 | 1502 | lpflow_clkbufkapwr_1 A>X rise at slew 1.07537 load 0.13093 | +23.32 | 1.81 | 0.36 | 1.21 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v60 | 1502 | lpflow_inputiso1p_1 SLEEP>X rise at slew 0.202392 load 0.164805 | +23.97 | 1.79 | 0.36 | 1.26 (lpflow_clkinvkapwr_4 A>Y fall) | pass |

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
The tables of lpflow_isobufsrc_2 pin A pass at tt_027C_1v80_rbb0v30 and tt_027C_1v80_rbb0v60
(delay within 2.96%, 50%-to-90% time within 0.99%), and those two libraries carry them. Every
other pin misses the 3% bound at every corner, so `flowell characterise` left its tables out of
those libraries, and `signoff/pending` lists them under `ccs:receiver_capacitance`. The worst
errors of each corner are shown in the following table.

| corner | pins left out | worst delay error (%) | worst 50%-to-90% error (%) |
|---|---:|---|---|
| tt_027C_1v80 | 7 | 5.15 (lpflow_inputiso1p_1 A rise) | 29.48 (lpflow_isobufsrc_2 SLEEP rise) |
| tt_027C_1v80_rbb0v30 | 6 | 5.09 (lpflow_inputiso1p_1 A rise) | 26.99 (lpflow_clkinvkapwr_4 A fall) |
| tt_027C_1v80_rbb0v60 | 6 | 5.09 (lpflow_inputiso1p_1 A rise) | 30.27 (lpflow_clkinvkapwr_4 A fall) |
| tt_125C_1v80 | 7 | 4.96 (lpflow_inputiso1p_1 A rise) | 16.62 (lpflow_isobufsrc_2 SLEEP rise) |
| tt_125C_1v80_rbb0v30 | 7 | 4.97 (lpflow_inputiso1p_1 A rise) | 18.00 (lpflow_clkinvkapwr_4 A fall) |
| tt_125C_1v80_rbb0v60 | 7 | 5.20 (lpflow_inputiso1p_1 A rise) | 21.76 (lpflow_clkinvkapwr_4 A fall) |

C1 sets the delay, which the model meets within 3.84% on the kapwr cells, 3.55% on
lpflow_isobufsrc_2 and 5.20% on lpflow_inputiso1p_1. C2 sets the 50%-to-90% time, which misses
by up to 3.9% on lpflow_clkbufkapwr_8, 11.6% on lpflow_clkbufkapwr_1, 30.3% on
lpflow_clkinvkapwr_4, 29.5% on lpflow_isobufsrc_2 pin SLEEP and 5.1% on lpflow_inputiso1p_1. The charge that the output's swing draws through the gate-to-drain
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
beside the run at 1371ea7 and the run of the previous report (`.ci/run` at commit 1be35ec,
three cells).

| stage | 1be35ec, 3 cells (minutes) | 1371ea7, 5 cells (minutes) | 542719a, 5 cells (minutes) |
|---|---:|---:|---:|
| test | 6.7 | 6.5 | 7.9 |
| characterise | 8.6 | 18.9 | 21.9 |
| crosscheck | 0.8 | 1.1 | 1.6 |
| check-ccs | 1.7 | 2.7 | 3.3 |
| signoff, with its three faults | 13.5 | 16.7 | 15.6 |
| whole run | 31.3 | 45.9 | 50.3 |

Both runs with five cells miss the 45 minutes that the plan allows on 2 cores, although they
stay within the 60-minute limit of CI. The two runs simulated the same points and wrote
identical libraries, yet the characterisation took 2,122 and 2,467 session-seconds, so the same
work varies by 16% on this machine from run to run. Two parts of the method added in this
release cost most of the growth. Every point of lpflow_isobufsrc_2 SLEEP→X with SLEEP rising and
about half of those of lpflow_inputiso1p_1 SLEEP→X run the tail of section 3, which simulates
the edge again out to 1 s: those two sessions took 589 s and 282 s at 542719a, against 170 s
and 136 s for the other edge and arc of the same cells. The characteriser then runs the
receiver check of every input pin when the cell's last session ends. After the run at 542719a
the receiver check's blocks were put in the block cache (its key holds the whole deck, the
capacitances included), so each planted fault's build simulates them only at the corner it
changes; and `make` now builds only `flowell`, because each fault's copy rebuilt the unit tests
too. Neither change moves a figure, and the closing run of this release measures them.

The characterisation stage before and after the worker pool was measured once each, with the
same five cells and grids, both with no cache, as `.ci/run` runs that stage, and pinned by
`taskset` to two cores of this machine at the same time. Commit 009b0c0, with the two isolation cells added to
`config/flowell.toml`, runs one job a cell (`make -j 2 JOBS=1`) and took 14.1 minutes (848 s).
Commit 2255f4f runs every session of every cell on one pool of two workers, the longest first,
with timing sessions of more than 1,000 points split by edge (`make -j 2 JOBS=2`), and took
12.5 minutes (752 s). One job a cell ends on lpflow_isobufsrc_2, whose four sessions of 936
points ran on one core while the other core had finished its cells. Both commits predate the
tails and the timing decks' gmin of 1e-15.

`make bench` at commit dc8f086 (`reports/bench.md`) characterised the three cells on one core
at 6.69 points a second over all sessions (7.39 in the timing sessions) in 9.12 core-minutes,
of which loading models took 15.5%. The run started while the machine's load average was
3.88, which the figures include. It was not run again for this report. Each point of a timing
session frees its plots, because ngspice's commands slow as plots pile up. Before that change,
`make bench` at commit 0eec2b8 ran the timing session of lpflow_clkinvkapwr_4 in 815 s on one
core (that run wrote no report, because of a fault in the script since mended), while at
dc8f086 the timing sessions of all three cells took 485 s together.
