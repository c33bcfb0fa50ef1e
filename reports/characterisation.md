# Flowell characterisation report

This report covers sky130_fd_sc_hd__lpflow_clkbufkapwr_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8,
sky130_fd_sc_hd__lpflow_clkinvkapwr_4, sky130_fd_sc_hd__lpflow_isobufsrc_2,
sky130_fd_sc_hd__lpflow_inputiso1p_1 and the isolation latch sky130_fd_sc_hd__lpflow_inputisolatch_1
at the six corners of `config/flowell.toml`. Every figure in sections 1 to 4 comes from one run:
`.ci/run` on a clean clone of commit ec23b90 with an empty HOME, pinned to two cores by
`taskset -c 0,1`, which characterised the six cells afresh with no cache, ran `make crosscheck`
and `make check-ccs` and then `signoff run signoff/flowell.toml` (verdict SIGNOFF PASS, faults 3
of 3). Section 5 comes from the same kind of run at 4dfbcf8 (SIGNOFF PASS, faults 3 of 3), whose
receiver check drives each pin through three resistances from two slews. Its libraries are
byte-equal to those of ec23b90 apart from the receiver capacitance that it leaves out, and its
CCS playback lines are the same. The parts that stay open, among them the receiver capacitance
of section 5, stand in `signoff/pending`. The range, accuracy, crosscheck, playback and receiver
tables were printed by `scripts/report-figures` from each run's `build/range/`,
`build/signoff/flowell/report.json`, `build/crosscheck/`, `build/check-ccs/` and its own
output, and the leakage, energy, constraint and vector figures were read from its merged
libraries, crosscheck rows and session logs. The receiver delays in picoseconds were read from
the session logs of the run at 4dfbcf8.

## 1. Bias settings

The wells are biased as VNB = VGND − Vrbb and VPB = VPWR + Vrbb, with VPWR = KAPWR = 1.80 V
and VGND = 0 V, at Vrbb of 0 V, 0.30 V and 0.35 V. The kit's device documentation gives the
model range as VBS from +0.3 V to −1.95 V for sky130_fd_pr__nfet_01v8 (the latch's
sky130_fd_pr__special_nfet_01v8 is held to the same range), from −0.1 V to +1.95 V for
sky130_fd_pr__pfet_01v8_hvt, and VDS and VGS up to 1.95 V. `flowell range` takes the voltage
of every node in every leakage state of a cell at every corner (*Flowell characterisation
method*, section 2), with each device's source taken as the terminal nearer its body's rail,
and the run's `make crosscheck` found every device of the six cells inside that range. The
least VBS of the nfets, the greatest VBS of the pfets and the greatest |VDS| of each cell at
each setting are shown in the following table, in volts, with the device that sets each. No
|VGS| exceeds 1.80 V.

| cell | Vrbb (V) | nfet VBS 27 C | pfet VBS 27 C | VDS 27 C | nfet VBS 125 C | pfet VBS 125 C | VDS 125 C |
|---|---:|---:|---:|---:|---:|---:|---:|
| lpflow_clkbufkapwr_1 | 0.00 | +0.000 (X0) | +0.000 (X1) | +1.800 (X0) | +0.000 (X0) | +0.000 (X1) | +1.800 (X0) |
| lpflow_clkbufkapwr_1 | 0.30 | −0.300 (X0) | +0.300 (X1) | +1.800 (X0) | −0.300 (X0) | +0.300 (X1) | +1.800 (X0) |
| lpflow_clkbufkapwr_1 | 0.35 | −0.350 (X0) | +0.350 (X1) | +1.800 (X0) | −0.350 (X0) | +0.350 (X1) | +1.800 (X0) |
| lpflow_clkbufkapwr_8 | 0.00 | +0.000 (X0) | +0.000 (X1) | +1.800 (X0) | +0.000 (X0) | +0.000 (X1) | +1.800 (X0) |
| lpflow_clkbufkapwr_8 | 0.30 | −0.300 (X0) | +0.300 (X1) | +1.800 (X0) | −0.300 (X0) | +0.300 (X1) | +1.800 (X0) |
| lpflow_clkbufkapwr_8 | 0.35 | −0.350 (X0) | +0.350 (X1) | +1.800 (X0) | −0.350 (X0) | +0.350 (X1) | +1.800 (X0) |
| lpflow_clkinvkapwr_4 | 0.00 | +0.000 (X2) | +0.000 (X0) | +1.800 (X0) | +0.000 (X2) | +0.000 (X0) | +1.800 (X0) |
| lpflow_clkinvkapwr_4 | 0.30 | −0.300 (X2) | +0.300 (X0) | +1.800 (X0) | −0.300 (X2) | +0.300 (X0) | +1.800 (X0) |
| lpflow_clkinvkapwr_4 | 0.35 | −0.350 (X2) | +0.350 (X0) | +1.800 (X0) | −0.350 (X2) | +0.350 (X0) | +1.800 (X0) |
| lpflow_inputiso1p_1 | 0.00 | +0.000 (X1) | +1.397 (X4) | +1.800 (X5) | +0.000 (X1) | +1.494 (X4) | +1.800 (X4) |
| lpflow_inputiso1p_1 | 0.30 | −0.300 (X1) | +1.662 (X4) | +1.906 (X4) | −0.300 (X1) | +1.811 (X4) | +1.800 (X4) |
| lpflow_inputiso1p_1 | 0.35 | −0.350 (X1) | +1.707 (X4) | +1.916 (X4) | −0.350 (X1) | +1.862 (X4) | +1.800 (X5) |
| lpflow_inputisolatch_1 | 0.00 | −1.510 (X5) | +1.403 (X15) | +1.800 (X1) | −1.518 (X5) | +1.494 (X3) | +1.800 (X1) |
| lpflow_inputisolatch_1 | 0.30 | −1.816 (X5) | +1.670 (X15) | +1.906 (X3) | −1.857 (X5) | +1.811 (X3) | +1.800 (X1) |
| lpflow_inputisolatch_1 | 0.35 | −1.865 (X5) | +1.715 (X15) | +1.916 (X3) | −1.913 (X5) | +1.862 (X3) | +1.800 (X1) |
| lpflow_isobufsrc_2 | 0.00 | +0.000 (X0) | +1.416 (X2) | +1.800 (X0) | +0.000 (X0) | +1.483 (X2) | +1.800 (X0) |
| lpflow_isobufsrc_2 | 0.30 | −0.300 (X0) | +1.683 (X2) | +1.888 (X2) | −0.300 (X0) | +1.802 (X2) | +1.800 (X0) |
| lpflow_isobufsrc_2 | 0.35 | −0.350 (X0) | +1.728 (X2) | +1.897 (X2) | −0.350 (X0) | +1.855 (X2) | +1.800 (X0) |

In the three kapwr cells every device has its source on a rail, so VBS is ±Vrbb. In the
isolation cells and the latch some series devices take their source from an inner node about a
threshold from its rail, so the whole reverse bias adds to VPWR less that threshold. These are
the lower pfets of the pull-up stacks (X2 of lpflow_isobufsrc_2 on `a_27_297#` and X4 of
lpflow_inputiso1p_1 on `a_150_297#`) and the latch's transfer devices (X5 on `a_381_47#`, X3
on `a_560_413#` and X15 on `a_381_369#`). They set the upper setting. At 0.35 V the latch's
X5 reaches −1.913 V at 125 C, 37 mV inside the range, and at 27 C the closest figure is a
|VDS| of 1.916 V on X4 of lpflow_inputiso1p_1 and X3 of the latch, whose inner node floats above
VPWR between two off pfets.

The cell leakage written for each corner is shown in the following table. It is the power
from all five sources (four in the isolation cells and the latch, which have no KAPWR), the
wells included, and for the latch it is the mean of its six states. At 125 C reverse bias lowers
the leakage of every cell at 0.35 V, by a factor of 3.7 (lpflow_inputiso1p_1) to 4.4
(lpflow_clkbufkapwr_8), and by 4.0 in the latch. These are the figures of the kit's netlists,
whose transistors have no drain or source area. On netlists that carry the cells' diffusion
areas, reverse bias cut the leakage at 125 C by far less, and at 0.6 V some cells leaked more
than at 0.3 V. Those runs are not part of this report, and Flowell does not simulate such
netlists. At 27 C the subthreshold current is already small, and the largest current in the
output-low state flows from VPB into the drains of the off pfets, which the bias raises
(9.05 pA at 0 V and 15.2 pA at 0.35 V in lpflow_clkinvkapwr_4, from the run's leakage session
log), so the leakage rises. This is the competition between subthreshold and junction leakage
that the reverse-body-bias paper describes (*Effectiveness of Reverse Body Bias for Leakage
Control in Scaled Dual Vt CMOS ICs*, section 2), though the junction leakage here is only the
part that the netlists hold.

| corner | lpflow_clkbufkapwr_1 (pW) | lpflow_clkbufkapwr_8 (pW) | lpflow_clkinvkapwr_4 (pW) | lpflow_isobufsrc_2 (pW) | lpflow_inputiso1p_1 (pW) | lpflow_inputisolatch_1 (pW) |
|---|---:|---:|---:|---:|---:|---:|
| tt_027C_1v80 | 2.81 | 14.0 | 8.34 | 5.14 | 3.00 | 7.85 |
| tt_027C_1v80_rbb0v30 | 4.89 | 25.1 | 15.0 | 8.94 | 5.12 | 13.7 |
| tt_027C_1v80_rbb0v35 | 5.35 | 27.5 | 16.4 | 9.78 | 5.60 | 15.0 |
| tt_125C_1v80 | 91.2 | 399 | 222 | 123 | 67.6 | 202 |
| tt_125C_1v80_rbb0v30 | 24.9 | 106 | 59.3 | 36.4 | 20.8 | 57.6 |
| tt_125C_1v80_rbb0v35 | 21.5 | 91.1 | 51.4 | 32.0 | 18.5 | 50.3 |

The latch has six leakage states, because Q holds either level while SLEEP_B is low. Each state
is settled by a transient that writes Q with a SLEEP_B pulse and runs on to the tail's end, and
a state whose Q ends further than 10% of the swing from its level fails (*Flowell
characterisation method*, section 6). The written `leakage_power` of each state is shown in the
following table. At 27 C the states with Q low leak about 12% (0 V) to 18% (0.35 V) more than
those with Q high. At 125 C the states span 177 pW to 231 pW at 0 V and 48.3 pW to 53.4 pW at
0.35 V.

| corner | !D&!SLEEP_B&!Q (pW) | !D&!SLEEP_B&Q (pW) | !D&SLEEP_B&!Q (pW) | D&!SLEEP_B&!Q (pW) | D&!SLEEP_B&Q (pW) | D&SLEEP_B&Q (pW) |
|---|---:|---:|---:|---:|---:|---:|
| tt_027C_1v80 | 8.27 | 7.43 | 8.26 | 8.33 | 7.43 | 7.39 |
| tt_027C_1v80_rbb0v30 | 14.8 | 12.6 | 14.8 | 14.8 | 12.6 | 12.6 |
| tt_027C_1v80_rbb0v35 | 16.3 | 13.8 | 16.3 | 16.2 | 13.8 | 13.7 |
| tt_125C_1v80 | 210 | 185 | 206 | 231 | 177 | 204 |
| tt_125C_1v80_rbb0v30 | 56.9 | 56.0 | 56.1 | 61.7 | 54.6 | 60.2 |
| tt_125C_1v80_rbb0v35 | 49.5 | 49.4 | 48.8 | 53.4 | 48.3 | 52.7 |

## 2. Accuracy

The worst delay or slew item of signoff's `arcs` check between grid points at each corner is
shown in the following table. Each item is a table value against a fresh ngspice run, at one
point between grid points, and its bound is 5% or 2 ps, whichever is larger. Signoff also runs
one grid point of every table (72 items a corner with the grid points), and at every corner
the worst of all 72 is the item shown here. Every arc of the isolation cells and of the latch's
D→Q is timed at the side state that its `when` gives, and all 667 items of the check passed.

| corner | items | worst item | error (%) | error (ps) | share of bound | status |
|---|---:|---|---:|---:|---:|---|
| tt_027C_1v80 | 36 | lpflow_inputisolatch_1 delay/SLEEP_B-Q/fall/between | 2.11 | 6.92 | 0.42 | pass |
| tt_027C_1v80_rbb0v30 | 36 | lpflow_inputisolatch_1 delay/SLEEP_B-Q/fall/between | 1.99 | 5.46 | 0.40 | pass |
| tt_027C_1v80_rbb0v35 | 36 | lpflow_inputiso1p_1 slew/SLEEP-X@!A/fall/between | 1.49 | 0.63 | 0.30 | pass |
| tt_125C_1v80 | 36 | lpflow_inputisolatch_1 slew/D-Q@SLEEP_B/fall/between | 2.04 | 1.10 | 0.41 | pass |
| tt_125C_1v80_rbb0v30 | 36 | lpflow_clkbufkapwr_8 slew/A-X/rise/between | 1.99 | 4.75 | 0.40 | pass |
| tt_125C_1v80_rbb0v35 | 36 | lpflow_inputisolatch_1 delay/D-Q@SLEEP_B/rise/between | 2.00 | 5.26 | 0.40 | pass |

The worst item between grid points of the latch alone is shown in the following table, from
the same report (`scripts/report-figures --cell sky130_fd_sc_hd__lpflow_inputisolatch_1`). Signoff starts each SLEEP_B→Q run with Q at the other rail, as the latch's
own decks do after their write.

| corner | items | worst item | error (%) | error (ps) | share of bound | status |
|---|---:|---|---:|---:|---:|---|
| tt_027C_1v80 | 8 | lpflow_inputisolatch_1 delay/SLEEP_B-Q/fall/between | 2.11 | 6.92 | 0.42 | pass |
| tt_027C_1v80_rbb0v30 | 8 | lpflow_inputisolatch_1 delay/SLEEP_B-Q/fall/between | 1.99 | 5.46 | 0.40 | pass |
| tt_027C_1v80_rbb0v35 | 8 | lpflow_inputisolatch_1 slew/D-Q@SLEEP_B/rise/between | 1.22 | 0.56 | 0.24 | pass |
| tt_125C_1v80 | 8 | lpflow_inputisolatch_1 slew/D-Q@SLEEP_B/fall/between | 2.04 | 1.10 | 0.41 | pass |
| tt_125C_1v80_rbb0v30 | 8 | lpflow_inputisolatch_1 delay/SLEEP_B-Q/fall/between | 1.84 | 4.12 | 0.37 | pass |
| tt_125C_1v80_rbb0v35 | 8 | lpflow_inputisolatch_1 delay/D-Q@SLEEP_B/rise/between | 2.00 | 5.26 | 0.40 | pass |

The median error of the delays and slews of tt_027C_1v80 against the kit's tt_025C_1v80
tables was 10.39% with the six cells, against a bound of 25% for plain netlists (9.18% with the
five cells in the run at 542719a). The constraints of the latch lie 23.81% from the kit's at the
median. Signoff prints that figure and judges it against no bound, because constraint
definitions vary between characterisers (section 3). The other five corners have no kit table
to compare with.

## 3. Constraints of the latch

The latch carries `setup_falling` and `hold_falling` on D related to SLEEP_B, each with a
`rise_constraint` for D rising and a `fall_constraint` for D falling, and `min_pulse_width` on
SLEEP_B. The tables lie on the kit's constraint index (0.01, 0.5 and 1.5 ns for each slew), and
each value is the smallest separation that holds, found by the bracketed searches of *Flowell
characterisation method*, section 8, to 1 ps. The run made 252 searches, 42 a corner, with
10.42 probes a search on average and 12 at most against a limit of 16. The written values at
the middle point of each table (SLEEP_B and D both at 0.5 ns) are shown in the following table,
in ps.

| corner | setup, D rising | setup, D falling | hold, D rising | hold, D falling | pulse width |
|---|---:|---:|---:|---:|---:|
| tt_027C_1v80 | −62.1 | 229.5 | 79.0 | −191.7 | 157.7 |
| tt_027C_1v80_rbb0v30 | −55.0 | 244.0 | 72.7 | −207.1 | 194.4 |
| tt_027C_1v80_rbb0v35 | −55.0 | 246.4 | 71.5 | −208.6 | 200.0 |
| tt_125C_1v80 | −24.4 | 206.9 | 44.1 | −163.9 | 164.4 |
| tt_125C_1v80_rbb0v30 | −12.5 | 222.7 | 32.1 | −182.5 | 193.8 |
| tt_125C_1v80_rbb0v35 | −11.3 | 225.4 | 30.9 | −185.3 | 197.7 |

A falling D needs the longer setup at every corner, and the sum of setup and hold, the window in
which D must not move, is 17 ps (D rising) and 38 ps (D falling) at tt_027C_1v80. Reverse bias
lengthens the setup of a falling D and the pulse width at both temperatures, by 17 ps and 42 ps
at 27 C with 0.35 V. The pulse width is measured between the pulse's 50% crossings with both
edges at the table's slope. At 0.5 ns the ramp from rail to rail lasts 0.83 ns, so each pulse
of the table's middle column is a triangle that does not reach the far rail (at
tt_027C_1v80 it peaks at 59% of the swing).

The own constraint check (`flowell crosscheck --figure constraint`) reads each table back from
the merged library and runs the cell at the middle point with D moved at the written value
plus 5 ps, which must hold the new value, and minus 5 ps, which must not, on both edges of D.
The pulse width is run 5 ps longer with D high and with D low, which must both write, and 5 ps
shorter, where at least one must fail to write. All 66 rows passed, 11 a corner. Signoff's
`arcs` check runs each table at one grid point again with its own decks, at the written value
plus 5% and at 30% short of it, and all 30 of those items passed. At tt_027C_1v80 it gave, for
example, a setup of a falling D of 332.2 ps at SLEEP_B 10 ps and D 500 ps, where the cell works
at 348.8 ps and is disturbed at 232.5 ps.

## 4. Internal power and leakage checks

The internal energy of each arc is the energy from all five sources over the edge's window,
less the leakage of the states before and after the output's 50% crossing, plus the tail of
any node that the edge leaves between two off paths (*Flowell characterisation method*,
section 3) and, on a rising output, less the charge given to the load at the rail's voltage.
The written values at the middle grid point of each table are shown in the following table,
in pJ.

| cell | arc | slew (ns) | load (pF) | corner | rise_power | fall_power |
|---|---|---:|---:|---|---:|---:|
| lpflow_clkbufkapwr_1 | A→X | 0.282311 | 0.00809106 | tt_027C_1v80 | 0.00234928 | 0.00780164 |
| lpflow_clkbufkapwr_1 | A→X | 0.282311 | 0.00809106 | tt_125C_1v80_rbb0v35 | 0.00262883 | 0.00813755 |
| lpflow_clkbufkapwr_8 | A→X | 0.282311 | 0.0217982 | tt_027C_1v80 | 0.0298091 | 0.0364809 |
| lpflow_clkbufkapwr_8 | A→X | 0.282311 | 0.0217982 | tt_125C_1v80_rbb0v35 | 0.0307959 | 0.0371444 |
| lpflow_clkinvkapwr_4 | A→Y | 0.282311 | 0.0198068 | tt_027C_1v80 | 0.0239653 | −0.0124342 |
| lpflow_clkinvkapwr_4 | A→Y | 0.282311 | 0.0198068 | tt_125C_1v80_rbb0v35 | 0.0253419 | −0.0119899 |
| lpflow_isobufsrc_2 | A→X | 0.282311 | 0.0150691 | tt_027C_1v80 | 0.0105547 | 0.0125109 |
| lpflow_isobufsrc_2 | A→X | 0.282311 | 0.0150691 | tt_125C_1v80_rbb0v35 | 0.0107641 | 0.0125689 |
| lpflow_isobufsrc_2 | SLEEP→X | 0.282311 | 0.0150691 | tt_027C_1v80 | 0.0154153 | −0.000898451 |
| lpflow_isobufsrc_2 | SLEEP→X | 0.282311 | 0.0150691 | tt_125C_1v80_rbb0v35 | 0.0155147 | −0.000423216 |
| lpflow_inputiso1p_1 | A→X | 0.282311 | 0.00907758 | tt_027C_1v80 | 0.0041527 | 0.00761836 |
| lpflow_inputiso1p_1 | A→X | 0.282311 | 0.00907758 | tt_125C_1v80_rbb0v35 | 0.0042621 | 0.00772361 |
| lpflow_inputiso1p_1 | SLEEP→X | 0.282311 | 0.00907758 | tt_027C_1v80 | 0.00470031 | 0.00857826 |
| lpflow_inputiso1p_1 | SLEEP→X | 0.282311 | 0.00907758 | tt_125C_1v80_rbb0v35 | 0.0048736 | 0.00856356 |
| lpflow_inputisolatch_1 | D→Q | 0.282311 | 0.00900162 | tt_027C_1v80 | 0.0117958 | 0.0157556 |
| lpflow_inputisolatch_1 | D→Q | 0.282311 | 0.00900162 | tt_125C_1v80_rbb0v35 | 0.0121124 | 0.0162341 |
| lpflow_inputisolatch_1 | SLEEP_B→Q | 0.282311 | 0.00900162 | tt_027C_1v80 | 0.0171148 | 0.0159376 |
| lpflow_inputisolatch_1 | SLEEP_B→Q | 0.282311 | 0.00900162 | tt_125C_1v80_rbb0v35 | 0.0174901 | 0.0164547 |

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
(*Flowell characterisation method*, section 11). The SLEEP→X rise of lpflow_inputiso1p_1
leaves `a_150_297#` the same way, so every point of those two sessions runs a tail.

Every timing point of the latch runs a tail as well, because its inner nodes relax for
milliseconds after an edge, and each SLEEP_B→Q point first writes Q opposite the edge it
measures. The latch's energy is written only on its timing arcs. The energy of input edges
that change no output (SLEEP_B falling with Q held, and D moving while the latch is closed) is
not written yet, and `signoff/pending` lists it as review finding R41.

The worst row of each own check at each corner is shown in the following table. The energy
check simulates both edges of every arc again at the middle grid point of its written tables.
The leakage check simulates every device of the cell alone, and each stack of off devices as
one unit, at the rail levels of each state, and compares each state that the inputs determine
with the whole cell's operating point as well, all at gmin 1e-19. Its rows of the two bounds
are shown apart.

| figure | corner | rows | worst row | error (%) | bound (%) | status |
|---|---|---:|---|---:|---:|---|
| energy | tt_027C_1v80 | 18 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.072 | 2 | pass |
| energy | tt_027C_1v80_rbb0v30 | 18 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.111 | 2 | pass |
| energy | tt_027C_1v80_rbb0v35 | 18 | lpflow_inputisolatch_1 SLEEP_B>Q fall_power | 0.033 | 2 | pass |
| energy | tt_125C_1v80 | 18 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.197 | 2 | pass |
| energy | tt_125C_1v80_rbb0v30 | 18 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.285 | 2 | pass |
| energy | tt_125C_1v80_rbb0v35 | 18 | lpflow_isobufsrc_2 SLEEP>X fall_power | 0.057 | 2 | pass |
| leakage | tt_027C_1v80 | 16 | lpflow_inputiso1p_1 state !A&SLEEP, whole cell | 0.016 | 5 | pass |
| leakage | tt_027C_1v80 | 26 | lpflow_clkinvkapwr_4 state !A | 0.072 | 10 | pass |
| leakage | tt_027C_1v80_rbb0v30 | 16 | lpflow_clkinvkapwr_4 state !A, whole cell | 0.051 | 5 | pass |
| leakage | tt_027C_1v80_rbb0v30 | 26 | lpflow_inputiso1p_1 state !A&SLEEP | 0.016 | 10 | pass |
| leakage | tt_027C_1v80_rbb0v35 | 16 | lpflow_clkinvkapwr_4 state !A, whole cell | 0.063 | 5 | pass |
| leakage | tt_027C_1v80_rbb0v35 | 26 | lpflow_clkinvkapwr_4 state !A | 0.368 | 10 | pass |
| leakage | tt_125C_1v80 | 16 | lpflow_isobufsrc_2 state A&!SLEEP, whole cell | 0.001 | 5 | pass |
| leakage | tt_125C_1v80 | 26 | lpflow_inputiso1p_1 state !A&!SLEEP | 0.001 | 10 | pass |
| leakage | tt_125C_1v80_rbb0v30 | 16 | lpflow_clkinvkapwr_4 state !A, whole cell | 0.005 | 5 | pass |
| leakage | tt_125C_1v80_rbb0v30 | 26 | lpflow_clkinvkapwr_4 state !A | 0.003 | 10 | pass |
| leakage | tt_125C_1v80_rbb0v35 | 16 | lpflow_clkinvkapwr_4 state !A, whole cell | 0.004 | 5 | pass |
| leakage | tt_125C_1v80_rbb0v35 | 26 | lpflow_inputiso1p_1 state !A&SLEEP | 0.003 | 10 | pass |

In lpflow_clkinvkapwr_4 at !A and 27 C the off devices give only 78% (0.3 V) and 75% (0.35 V)
of the state's leakage. The rest is junction leakage of the six on pfets between VPB and their
drains and sources, so the leakage check sums every device, not the off devices alone (design
review finding R18). In lpflow_inputiso1p_1 at !A&SLEEP and 27 C they give 97% (0.3 V) and 96%
(0.35 V), and in every other row 99% or more (100% in every state of the latch). The off stacks of the isolation cells are
simulated as one unit each, with their inner node free, because that node lies at no rail.

The smallest states lie at 27 C. lpflow_clkinvkapwr_4 with A low leaks 0.326 pW at 0 V, 0.168 pW
at 0.30 V and 0.170 pW at 0.35 V, and lpflow_inputiso1p_1 with A low and SLEEP high 0.454 pW,
0.358 pW and 0.367 pW. The library's leakage runs at gmin 1e-18, where no state moves by more
than 0.04% against 1e-21 (*Flowell characterisation method*, section 6), and the whole-cell rows
above hold those states within 0.063%. Signoff's leakage items print ngspice's figure at the
tool's own gmin and at 1e-15. For lpflow_clkinvkapwr_4 with A low at tt_027C_1v80_rbb0v35 they
are 20.62 pW and 0.1905 pW against the written 0.1699 pW, and the item passes signoff's factor of
1.35.

The test `CheckEnergyNgspice.DoubledRisePowerFailsAndTheSameFallPowerPasses` holds one
point to a hand estimate: lpflow_clkbufkapwr_1 at 0.282311 ns and 0.0517641 pF, 27 C with
0.6 V of reverse bias, rising output. The load's C·V² is 0.167716 pJ, the energy charged into
the load in ngspice is within 1% of it, the supplies give between 1.0 and 1.25 times it, and
the internal energy is positive and below a quarter of it, so a factor of 2 in the load term
or the supply term fails.

## 5. Output current and receiver capacitance

Every timing group carries one output current vector a grid point and edge, taken from the
same transient as the point's delay. A vector runs on the input ramp's time axis from where
0.5% of C·ΔV has flowed to where 0.5% remains, and holds the fewest points found whose
running charge stays within 0.5% of C·ΔV at every sample. The vectors of
lpflow_clkbufkapwr_1 hold 9 to 31 points (mean 12.8), those of lpflow_clkbufkapwr_8 10 to 21
(14.0), those of lpflow_clkinvkapwr_4 7 to 28 (11.5), those of lpflow_isobufsrc_2 7 to 30
(12.7), those of lpflow_inputiso1p_1 9 to 22 (13.2) and those of lpflow_inputisolatch_1 8 to
22 (13.2), against a limit of 40.

`make check-ccs` played every vector of the six cells, 1,678 a corner and 10,068 in all, as a
PWL current into its own load in ngspice. Every vector passed. The worst vector of each
corner is shown in the following table, with the error of its 50% crossing after
`reference_time` against the same point's `cell_rise` or `cell_fall`, and the worst charge
error. The bounds are 5% or 2 ps, whichever is larger, and 2% of C·ΔV.

| corner | vectors | worst delay | error (ps) | error (%) | share of bound | worst charge (%) | status |
|---|---:|---|---:|---:|---:|---|---|
| tt_027C_1v80 | 1678 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00375738 | +1.02 | 3.46 | 0.51 | 1.22 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v30 | 1678 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00170445 | +1.05 | 2.88 | 0.53 | 1.28 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_027C_1v80_rbb0v35 | 1678 | lpflow_clkinvkapwr_4 A>Y fall at slew 1.5 load 0.00170445 | +1.06 | 2.52 | 0.50 | 1.27 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80 | 1678 | lpflow_inputiso1p_1 A>X rise at slew 1.07537 load 0.164805 | +21.78 | 1.84 | 0.37 | 1.19 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v30 | 1678 | lpflow_clkbufkapwr_1 A>X rise at slew 1.07537 load 0.13093 | +23.32 | 1.81 | 0.36 | 1.21 (lpflow_clkinvkapwr_4 A>Y fall) | pass |
| tt_125C_1v80_rbb0v35 | 1678 | lpflow_clkbufkapwr_1 A>X rise at slew 0.0230506 load 0.13093 | +22.32 | 1.83 | 0.37 | 1.25 (lpflow_clkinvkapwr_4 A>Y fall) | pass |

The worst played delay of every corner, arc and edge is late, and the charge errors lie near
1%. The vector starts where 0.5% of C·ΔV has already flowed and ends where 0.5% remains, and
the playback integrates it from the start rail, as OpenSTA does. The largest share of the
bound, 0.53, is lpflow_clkinvkapwr_4 A→Y fall at the last slew (1.5 ns) and the lightest
loads, where the delay is about 30 ps to 42 ps and the 2 ps floor sets the bound. The failing
case of finding R1 of *Flowell design review*, the same arc at 1.5 ns and 0.5 fF, is among the
vectors played, and it passes at every corner.

The receiver capacitance check drives each input pin from the kit's ramp through 2, 5 and
15 kohm, each from the first slew of the index (0.01 ns) and from the mean of its two middle
points (0.242351 ns for the ten and twelve slews of four cells, 0.374419 ns for the nine of
lpflow_clkbufkapwr_1 and 0.202392 ns for the eight of the latch). It compares the
source-to-pin delay and the pin's 50%-to-90% time with those of the same driver into C1 and
C2, interpolated at the pin's own 20%-to-80% time, against a bound of 3% each. The pins of the
latch are driven with the edges of their input sessions, SLEEP_B rising after the write of Q.
Every pin of the six cells misses at every corner, so `flowell characterise` left its tables
out of every library, and `signoff/pending` lists each pin under `ccs:receiver_capacitance`.
Of the 648 rows (nine pins, six corners, two edges and six drives), 596 miss and 51 pass. The
remaining row, lpflow_inputiso1p_1 pin A falling through 2 kohm from 0.01 ns at
tt_027C_1v80_rbb0v35, was not compared, because the pin's 20%-to-80% time (0.0099967 ns) lies
below the index. The worst errors of the rows that miss at each corner are shown in the
following table.

| corner | pins left out | rows missed | rows not compared | worst delay error (%) | worst 50%-to-90% error (%) |
|---|---:|---:|---:|---|---|
| tt_027C_1v80 | 9 | 101 | 0 | 29.85 (lpflow_inputisolatch_1 D rise 2 kohm 0.202392 ns) | 29.48 (lpflow_isobufsrc_2 SLEEP rise 5 kohm 0.01 ns) |
| tt_027C_1v80_rbb0v30 | 9 | 96 | 0 | 29.77 (lpflow_inputisolatch_1 D rise 2 kohm 0.202392 ns) | 27.78 (lpflow_inputisolatch_1 SLEEP_B rise 15 kohm 0.01 ns) |
| tt_027C_1v80_rbb0v35 | 9 | 94 | 1 | 28.96 (lpflow_inputisolatch_1 D rise 2 kohm 0.202392 ns) | 27.58 (lpflow_clkinvkapwr_4 A fall 5 kohm 0.01 ns) |
| tt_125C_1v80 | 9 | 102 | 0 | 30.57 (lpflow_inputiso1p_1 A rise 2 kohm 0.242351 ns) | 34.33 (lpflow_clkinvkapwr_4 A fall 2 kohm 0.01 ns) |
| tt_125C_1v80_rbb0v30 | 9 | 102 | 0 | 31.22 (lpflow_inputisolatch_1 D rise 2 kohm 0.202392 ns) | 32.25 (lpflow_clkinvkapwr_4 A fall 2 kohm 0.01 ns) |
| tt_125C_1v80_rbb0v35 | 9 | 101 | 0 | 31.57 (lpflow_inputisolatch_1 D rise 2 kohm 0.202392 ns) | 30.70 (lpflow_clkinvkapwr_4 A fall 2 kohm 0.01 ns) |

The tables of lpflow_isobufsrc_2 pin A still pass through 5 kohm from 0.01 ns at
tt_027C_1v80_rbb0v30 and tt_027C_1v80_rbb0v35 (delay within 2.95%, 50%-to-90% time within
0.99%), but through 15 kohm their rising 50%-to-90% time misses by 11.02% and 11.00%, 24.28 ps
in the transistor run against 21.60 ps in the model at tt_027C_1v80_rbb0v30. The worst errors
of each drive over every pin and corner are shown in the following table.

| drive | rows missed | rows not compared | worst delay error (%) | worst 50%-to-90% error (%) |
|---|---:|---:|---|---|
| 2 kohm from 0.01 ns | 99 | 1 | 9.51 (lpflow_inputiso1p_1 A rise at tt_027C_1v80) | 34.33 (lpflow_clkinvkapwr_4 A fall at tt_125C_1v80) |
| 2 kohm from 0.202392 ns | 24 | 0 | 31.57 (lpflow_inputisolatch_1 D rise at tt_125C_1v80_rbb0v35) | 1.20 (lpflow_inputisolatch_1 SLEEP_B rise at tt_125C_1v80) |
| 2 kohm from 0.242351 ns | 72 | 0 | 30.87 (lpflow_inputiso1p_1 A rise at tt_125C_1v80_rbb0v30) | 5.54 (lpflow_clkinvkapwr_4 A rise at tt_125C_1v80) |
| 2 kohm from 0.374419 ns | 12 | 0 | 26.47 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v35) | 0.85 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v35) |
| 5 kohm from 0.01 ns | 93 | 0 | 5.21 (lpflow_inputiso1p_1 A rise at tt_027C_1v80) | 29.48 (lpflow_isobufsrc_2 SLEEP rise at tt_027C_1v80) |
| 5 kohm from 0.202392 ns | 24 | 0 | 29.64 (lpflow_inputisolatch_1 D rise at tt_125C_1v80_rbb0v35) | 2.80 (lpflow_inputisolatch_1 SLEEP_B rise at tt_125C_1v80) |
| 5 kohm from 0.242351 ns | 71 | 0 | 29.96 (lpflow_inputiso1p_1 A rise at tt_125C_1v80) | 7.46 (lpflow_clkinvkapwr_4 A rise at tt_125C_1v80) |
| 5 kohm from 0.374419 ns | 12 | 0 | 26.11 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v35) | 2.12 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v35) |
| 15 kohm from 0.01 ns | 83 | 0 | 2.25 (lpflow_clkbufkapwr_8 A fall at tt_125C_1v80_rbb0v35) | 29.48 (lpflow_inputisolatch_1 SLEEP_B rise at tt_027C_1v80) |
| 15 kohm from 0.202392 ns | 24 | 0 | 23.44 (lpflow_inputisolatch_1 D rise at tt_125C_1v80_rbb0v35) | 6.00 (lpflow_inputisolatch_1 SLEEP_B rise at tt_125C_1v80) |
| 15 kohm from 0.242351 ns | 70 | 0 | 26.52 (lpflow_inputiso1p_1 A rise at tt_125C_1v80) | 7.26 (lpflow_isobufsrc_2 SLEEP rise at tt_027C_1v80) |
| 15 kohm from 0.374419 ns | 12 | 0 | 22.47 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v30) | 5.90 (lpflow_clkbufkapwr_1 A rise at tt_125C_1v80_rbb0v30) |

C1 sets the delay. From the first slew the model meets it within 2.25% through 15 kohm, 5.21%
through 5 kohm and 9.51% through 2 kohm. From the middle slew the pin lags the source by 1.9 ps
to 138 ps, and the model misses that lag by up to 31.6% (lpflow_inputisolatch_1 pin D rising
through 2 kohm, 2.52 ps against 3.68 ps) and by up to 9.15 ps (lpflow_clkinvkapwr_4 pin A
falling through 15 kohm). C2 sets the 50%-to-90% time, which misses by up to 34.3% from the
first slew and 7.5% from the middle one. The charge that the output's swing draws through the
gate-to-drain capacitance of the input devices flows at other times behind a resistance than on
the ramp that measures C1 and C2, and a single C2 over the second half of the swing can't hold
every drive. Every pin also misses 5% or 2 ps, whichever is larger, in 12 to 52 of its 72 rows.
`make check-ccs` played no receiver row, because no library carries the tables. Note that
OpenSTA 3.1.0 reads pin-level receiver capacitance without a message but none of its delay
calculators uses it.

## 6. Grids

Every grid was refined again from the kit's index for the corners of 112ce7c by `make grids`
with `JOBS=6`, which runs `flowell refine` on each cell in turn, and committed in 112ce7c. The
refinement code is that of a24aeaf. The worst probe of each grid between grid points, against
bilinear interpolation, is shown in the following table, as the run recorded it in
`config/grids/`.

| cell | grid (slews × loads) | rounds | worst probe | error (%) | error (ps) | share of bound |
|---|---|---:|---|---:|---:|---:|
| lpflow_clkbufkapwr_1 | 9 × 7 | 1 | tt_027C_1v80 cell_rise | 2.31 | 1.74 | 0.46 |
| lpflow_clkbufkapwr_8 | 10 × 8 | 2 | tt_027C_1v80 fall_transition | 2.33 | 3.91 | 0.47 |
| lpflow_clkinvkapwr_4 | 12 × 13 | 3 | tt_027C_1v80 cell_fall | 2.89 | 6.65 | 0.58 |
| lpflow_isobufsrc_2 | 12 × 12 | 2 | tt_027C_1v80 SLEEP→X cell_fall | 2.82 | 0.88 | 0.44 |
| lpflow_inputiso1p_1 | 10 × 7 | 1 | tt_125C_1v80 A→X cell_rise | 2.50 | 2.72 | 0.50 |
| lpflow_inputisolatch_1 | 8 × 7 | 1 | tt_027C_1v80 D→Q cell_rise | 2.35 | 4.48 | 0.47 |

The record of lpflow_isobufsrc_2 is the case of finding R10 of *Flowell design review*. The
refinement added five slews and five loads, and its worst probe of SLEEP→X fall, in the last
slew interval (1.075 ns to 1.5 ns), is 0.44 of the bound. The other five grids hold the same
index as before the corners changed. No grid holds a miss, so no timing table of any cell is
left out.

## 7. Performance

The stages of six runs of `.ci/run` are shown in the following table against the budget of
*Flowell architecture*, section 10, for 2 cores. Each ran on a clean clone with an empty HOME.
The runs at 39e9d9e, 5ae1ef7, d889a1f, ec23b90 (the run of sections 1 to 4) and 4dfbcf8 (the
run of section 5) were pinned to two cores by `taskset -c 0,1`. The run at 0e3fd37 ran on all
eight cores of this machine with one worker a core. Between 5ae1ef7 and 0e3fd37 only scripts,
tests and documents changed. `make bench` ran on core 2 while the run at 5ae1ef7 ran and
through the first minutes of the run at 0e3fd37, which used that core as well. A
characterisation of a24aeaf with six workers ran on the other six cores through the test stage
and the first minutes of the characterisation of the run at d889a1f, whose upper corners are
those of 0.35 V. The run at ec23b90, whose sessions run at gmin 1e-18 where the earlier ones
ran at 1e-15, ran while only short scripts ran on the other cores. During the test stage of the
run at 4dfbcf8 a build of the unit tests and some of the tests ran on the other six cores, and
only short scripts ran there afterwards.

| stage | 39e9d9e, 2 cores (minutes) | 5ae1ef7, 2 cores (minutes) | 0e3fd37, 8 cores (minutes) | d889a1f, 2 cores (minutes) | ec23b90, 2 cores (minutes) | 4dfbcf8, 2 cores (minutes) | budget on 2 cores (minutes) |
|---|---:|---:|---:|---:|---:|---:|---:|
| test | 5.2 | 6.4 | 2.6 | 7.2 | 6.2 | 8.1 | 7 |
| characterise | 26.8 | 17.1 | 9.5 | 18.1 | 18.8 | 25.8 | 21 |
| crosscheck | 0.8 | 0.6 | 0.6 | 0.8 | 0.9 | 1.2 | 2 |
| check-ccs | 1.9 | 1.6 | 1.3 | 1.7 | 1.9 | 2.4 | 5 |
| signoff, with its three faults | 3.1 | 2.2 | 1.9 | 3.0 | 2.9 | 3.9 | 8 |
| whole run | 37.8 | 27.9 | 15.9 | 30.8 | 30.7 | 41.4 | 49 |

The runs at 5ae1ef7, d889a1f and ec23b90 took 27.9, 30.8 and 30.7 minutes against the 50 that
the plan allows on 2 cores. Every stage of the runs at 5ae1ef7 and ec23b90 is within its budget,
and the test stage of the run at d889a1f exceeded its own by 0.2 minutes, with the other
characterisation running beside it. The five later runs ended with SIGNOFF PASS and caught the
three planted faults. The characterisation's sessions took 3,113 session-seconds at 39e9d9e,
1,974 at 5ae1ef7, 2,120 at 0e3fd37, 2,072 at d889a1f and 2,135 at ec23b90 (the sum of every
session's elapsed time, each on one core), so about 33 to 36 core-minutes against the budget's
42. On eight cores the stage ends with the
SLEEP_B→Q session of lpflow_inputisolatch_1, which took 528 s of its 9.5 minutes at 0e3fd37.
The test stage grew by 1.2 minutes on two cores between 39e9d9e and 5ae1ef7, mostly by the
tests that compare the tail from the window's end with a whole run (about 75 s of CPU time).

The run at 4dfbcf8 took 41.4 minutes, within the 50, but its test stage exceeded its budget by
1.1 minutes and its characterisation by 4.8 minutes. The receiver check runs on the worker that
ends a cell's last session. Its 18 sessions of that run, run again on cores 2 to 7 six at a
time, took 751 s of CPU time with six drives to an edge, against about 70 s for those of
ec23b90 with one drive, run one at a time. ctest took 237.7 s against 154.7 s at ec23b90, mostly in the
four characterisation tests of three workers each (14 s each, 3 s before) and in the receiver
tests through ngspice. The characterisation's sessions took 2,253 session-seconds, which do not
count the receiver check. Crosscheck, check-ccs and signoff, whose work did not grow, took 1.2,
2.4 and 3.9 minutes against 0.9, 1.9 and 2.9 at ec23b90, so part of the growth is the spread
between runs on this machine. The paths and the study, budgeted at 6 minutes, are not built yet,
and the run at 4dfbcf8 left 8.6 of the 50 minutes for them. `signoff/pending` lists the stage
budgets that do not hold as `review:R29`.

A point whose edge leaves a node between two off paths now starts its tail from the state at
the window's end (*Flowell characterisation method*, section 3), where it ran the whole edge
again before. The sessions with tails and the other edge of the same arc or cell are shown in
the following table.

| session | 39e9d9e (s) | 5ae1ef7 (s) | other edge at 5ae1ef7 (s) | ratio at 5ae1ef7 |
|---|---:|---:|---:|---:|
| lpflow_isobufsrc_2 SLEEP→X, SLEEP rising | 616.8 | 109.3 | 79.6 (SLEEP falling) | 1.37 |
| lpflow_inputiso1p_1 SLEEP→X, both edges | 259.8 | 63.9 | 54.2 (A→X) | 1.18 |
| lpflow_inputisolatch_1 D→Q, both edges | 514.4 | 152.6 | none | |
| lpflow_inputisolatch_1 SLEEP_B→Q, both edges | 532.7 | 560.1 | none | |

Every session with tails costs at most 1.37 times its other edge at 5ae1ef7. In the run at
ec23b90 the SLEEP rising session of lpflow_isobufsrc_2 took 148.9 s (128.3 s at d889a1f) against
91.6 s for SLEEP falling (1.63), the SLEEP→X session of lpflow_inputiso1p_1 77.1 s against 74.0 s
for A→X (1.04), the latch's D→Q 142.1 s and its SLEEP_B→Q 502.8 s. Both edges of the latch's
D→Q arc run tails, so that session has no other edge; it took 30% of its earlier time. The
SLEEP_B→Q points are written before their edge and still run their rest, window and tail in
one transient, so that session is now the longest.

`make bench` at 5ae1ef7 (`reports/bench.md`) spent 23.0 s of its 1,945.8 s loading models,
1.2% of the CPU time of the library build, against 15.5% at dc8f086, because each session loads
the kit's model section as one flattened file. Every cell's devices are checked against that
file's definitions before its sessions are planned.

The libraries of the run of sections 1 to 5 were compared with those of the run at d889a1f,
whose sessions ran at gmin 1e-15, by `scripts/report-figures --libraries` and by reading each
table kind apart. At every corner `cell_rise` and `cell_fall` moved by at most 0.009%,
`rise_transition` and `fall_transition` by at most 0.05%, and setup, hold and pulse width by at
most 0.81 ps, within the searches' 1 ps resolution. Internal power moved by at most 1.3% of its
row's largest entry, in the SLEEP→X fall of lpflow_isobufsrc_2 at tt_027C_1v80_rbb0v30, whose
entries lie near zero. Leakage moved by up to 10.6% at 27 C (lpflow_clkinvkapwr_4 with A low)
and by at most 0.16% at 125 C. The energy check, run again on the libraries of ec23b90 with gmin
1e-21, passed every row (worst 0.286%, lpflow_isobufsrc_2 SLEEP>X fall_power at
tt_125C_1v80_rbb0v30), and its figures lie within 0.069% of those at 1e-18 (the latch's D→Q
rise_power at tt_027C_1v80_rbb0v35), so the written energies do not move with gmin below 1e-18.

The characterisation stage before and after the worker pool was measured once each, with the
same five cells and grids, both with no cache, as `.ci/run` runs that stage, and pinned by
`taskset` to two cores of this machine at the same time. Commit 009b0c0, with the two isolation
cells added to `config/flowell.toml`, runs one job a cell (`make -j 2 JOBS=1`) and took 14.1
minutes (848 s). Commit 2255f4f runs every session of every cell on one pool of two workers, the
longest first, with timing sessions of more than 1,000 points split by edge (`make -j 2
JOBS=2`), and took 12.5 minutes (752 s). One job a cell ends on lpflow_isobufsrc_2, whose four
sessions of 936 points ran on one core while the other core had finished its cells. Both
commits predate the tails and the timing decks' own gmin.
