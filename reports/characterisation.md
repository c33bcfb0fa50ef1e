# Flowell characterisation report

This report covers sky130_fd_sc_hd__lpflow_clkbufkapwr_1 and sky130_fd_sc_hd__lpflow_clkinvkapwr_4
at the six corners of `config/flowell.toml`. Every figure in sections 1 and 2 comes from
one run: `.ci/run` on a clean clone of commit 4ae2f41,
which characterised both cells afresh with no cache and then ran
`signoff run signoff/flowell.toml` (verdict SIGNOFF OPEN, every failing item on the pending
list). The accuracy tables were printed by `scripts/report-figures` from that run's
`build/signoff/flowell/report.json`, and the leakage table was read from its merged libraries.

## 1. Bias settings

The wells are biased as VNB = VGND − Vrbb and VPB = VPWR + Vrbb, with VPWR = KAPWR = 1.80 V
and VGND = 0 V. The kit's device documentation gives the model range as VBS from +0.3 V to
−1.95 V for sky130_fd_pr__nfet_01v8 and from −0.1 V to +1.95 V for
sky130_fd_pr__pfet_01v8_hvt, with VDS and VGS up to 1.95 V. In both cells every nfet has its
source on VGND and every pfet has its source on KAPWR, so the body-to-source voltages are as
shown in the following table, and each lies inside that range.

| Vrbb (V) | nfet VBS (V) | pfet VBS (V) | largest drain-to-body reverse bias (V) |
|---:|---:|---:|---:|
| 0.00 | 0.00 | 0.00 | 1.80 |
| 0.30 | −0.30 | +0.30 | 2.10 |
| 0.60 | −0.60 | +0.60 | 2.40 |

The cell leakage written for each corner is shown in the following table, from the merged
libraries of the same run. It is the power from all five sources, the wells included. At
125 C reverse bias lowers the leakage of both cells by a factor of 6 or more at 0.6 V. At 27 C
the subthreshold current is already small, and the largest current in the output-low state
flows from VPB into the drains of the off pfets, which the bias raises (9.07 pA at 0 V and
20.9 pA at 0.6 V in lpflow_clkinvkapwr_4, from the leakage session's records of the same run),
so the leakage rises. This is the competition between subthreshold and junction leakage that
the reverse-body-bias paper describes (*Effectiveness of Reverse Body Bias for Leakage Control
in Scaled Dual Vt CMOS ICs*, section 2).

| corner | lpflow_clkbufkapwr_1 (pW) | lpflow_clkinvkapwr_4 (pW) |
|---|---:|---:|
| tt_027C_1v80 | 2.81 | 8.36 |
| tt_027C_1v80_rbb0v30 | 4.90 | 15.0 |
| tt_027C_1v80_rbb0v60 | 8.18 | 25.2 |
| tt_125C_1v80 | 91.2 | 222 |
| tt_125C_1v80_rbb0v30 | 25.0 | 59.3 |
| tt_125C_1v80_rbb0v60 | 14.2 | 36.9 |

Note that a device with both terminals at the far rail sees |VBS| = VPWR + Vrbb, which is
2.40 V at 0.6 V. Neither cell of this report has such a device. The pass devices of
lpflow_inputisolatch_1 do, which puts them outside the documented VBS range when they are
off, and the results of that cell must carry this caveat when it is characterised.

## 2. Accuracy

The worst delay or slew item of signoff's `arcs` check at each corner is shown in the
following table. Each item is a table value against a fresh ngspice run, at one grid point or
one point between grid points, and its bound is 5% or 2 ps, whichever is larger.

| corner | items | worst item | error (%) | error (ps) | share of bound |
|---|---:|---|---:|---:|---:|
| tt_027C_1v80 | 16 | lpflow_clkbufkapwr_1 delay A→X rise, between points | 0.67 | 1.47 | 0.13 |
| tt_027C_1v80_rbb0v30 | 16 | lpflow_clkinvkapwr_4 delay A→Y fall, between points | 2.19 | 0.47 | 0.24 |
| tt_027C_1v80_rbb0v60 | 16 | lpflow_clkbufkapwr_1 delay A→X rise, between points | 1.98 | 1.79 | 0.40 |
| tt_125C_1v80 | 16 | lpflow_clkbufkapwr_1 delay A→X fall, between points | 1.90 | 1.95 | 0.38 |
| tt_125C_1v80_rbb0v30 | 16 | lpflow_clkinvkapwr_4 slew A→Y rise, between points | 1.12 | 1.79 | 0.22 |
| tt_125C_1v80_rbb0v60 | 16 | lpflow_clkinvkapwr_4 slew A→Y fall, between points | 1.10 | 0.45 | 0.22 |

The median error of the delays and slews of tt_027C_1v80 against the kit's tt_025C_1v80
tables was 9.71% over 876 entries, against a bound of 25% for plain netlists. The other five
corners have no kit table to compare with.

## 3. Grids

The grids committed in 4ae2f41 were made by `flowell refine --jobs 3` for each cell (the
command that `make grids` runs) from the kit's index. Their worst probe between grid points,
against bilinear interpolation, is shown in the following table, as each run recorded it in
`config/grids/`.

| cell | grid (slews × loads) | rounds | worst probe | error (%) | error (ps) | share of bound |
|---|---|---:|---|---:|---:|---:|
| lpflow_clkbufkapwr_1 | 9 × 7 | 1 | tt_027C_1v80 cell_rise | 2.31 | 1.73 | 0.46 |
| lpflow_clkinvkapwr_4 | 12 × 13 | 3 | tt_027C_1v80 cell_fall | 2.89 | 6.65 | 0.58 |
