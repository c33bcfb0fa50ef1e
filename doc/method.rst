===============================
Flowell characterisation method
===============================

1. Design
=========

Flowell is one C++17 program, ``flowell``, built with CMake and gcc 12. A characterisation
job is one cell at every corner of ``config/flowell.toml``. The job reads the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` for conventions and for the cell's interface, renders
the SPICE deck templates of ``decks/``, runs ngspice sessions that sweep slew, load,
temperature and well bias, measures the records the sessions echo, and writes one complete
Liberty file a corner to ``build/cells/CORNER/CELL.lib``. Make merges the cells of a corner
with ``flowell merge`` into ``build/lib/CORNER/sky130_fd_sc_hd_flowell__CORNER.lib``.

No value table of the kit is read into the output. The kit header gives the units, the
thresholds, ``slew_derate_from_library``, the ``normalized_driver_waveform``, the naming of
operating conditions, and each cell's pins, functions, power pins, area and index breakpoints.
For lpflow_inputisolatch_1 it also gives the ``latch`` group, the index of the constraint
tables and ``violation_delay_degrade_pct``.

2. Corners and bias
===================

All corners use the typical process and VPWR = KAPWR = 1.80 V with VGND = 0 V. The wells are
biased symmetrically as VNB = VGND − Vrbb and VPB = VPWR + Vrbb. The corners are listed in the
following table.

=====================  ================  ========  =======  =======
Corner                 Temperature (C)   Vrbb (V)  VNB (V)  VPB (V)
=====================  ================  ========  =======  =======
tt_027C_1v80           27                0.00      0.00     1.80
tt_027C_1v80_rbb0v30   27                0.30      −0.30    2.10
tt_027C_1v80_rbb0v35   27                0.35      −0.35    2.15
tt_125C_1v80           125               0.00      0.00     1.80
tt_125C_1v80_rbb0v30   125               0.30      −0.30    2.10
tt_125C_1v80_rbb0v35   125               0.35      −0.35    2.15
=====================  ================  ========  =======  =======

A corner's name must begin with the kit's name for its process, temperature and supply
(``tt_027C_1v80``), and the bias suffix follows it. Every corner of a session must use the
same process, because a session loads one model section. Runs that this document names from
before the upper setting was 0.35 V used 0.60 V there (corners ``tt_027C_1v80_rbb0v60`` and
``tt_125C_1v80_rbb0v60``), and their figures keep those names.

Every transistor of every cell must stay inside the range of the kit's device models in every
static state at every corner. The ranges, quoted from the kit's device documentation, are
listed in the following table and stand in ``config/flowell.toml`` as ``[[device_range]]``.
The latch's ``sky130_fd_pr__special_nfet_01v8`` takes the range of the nfet.

===================================  ==============  ==========  ==========
Model                                VBS (V)         |VDS| (V)   |VGS| (V)
===================================  ==============  ==========  ==========
``sky130_fd_pr__nfet_01v8``          −1.95 to +0.3   1.95        1.95
``sky130_fd_pr__special_nfet_01v8``  −1.95 to +0.3   1.95        1.95
``sky130_fd_pr__pfet_01v8_hvt``      −0.1 to +1.95   1.95        1.95
===================================  ==============  ==========  ==========

``flowell range`` (src/check/range.cpp) runs the cell's own leakage session at every corner at
gmin 1e-19, so that a node between two off devices floats where those devices place it. Each
state must pass the characteriser's own tests of a leakage record (settled, inputs at their
levels, the latch's Q held), and every node of a latch state must move by less than 1 mV over
its run's last decade. The records give every node of the cell. For each device in each state
the source is the terminal nearer the body's rail, the lower of drain and source for an nfet
and the higher for a pfet, so VBS = Vb − Vs, VDS = Vd − Vs and VGS = Vg − Vs. A limit is
inclusive to within 1 µV. The command prints the least and greatest VBS and the greatest |VDS|
and |VGS| of each model at each corner, with the device and state, then every device, state and
quantity outside the range, and it fails when one lies outside, when a model has no range or
when a node has no voltage. ``make crosscheck`` runs it for every cell.

The leakage states are every combination of the inputs, and for the latch both levels of Q
where SLEEP_B holds it, so the check covers every static state. In the series devices of the
isolation cells and of the latch the source is an inner node about a threshold from its rail,
so the whole reverse bias adds to nearly the full swing there. In runs of ``flowell range`` at
112ce7c the latch's pass nfet X5 (``a_381_47#`` to ``a_476_47#``, state !D&SLEEP_B&!Q, 125 C)
reached VBS −1.968 V with 0.40 V of bias, outside the range, and −1.913 V with 0.35 V, so the
upper setting is 0.35 V.

3. Sessions and decks
=====================

A deck template is a plain SPICE file with ``{{name}}`` fields, cut into parts by lines of the
form ``*@ part NAME``. The lines before the first marker are the title. The session
assembler renders the title and ``preamble`` once, the ``block`` part once a corner followed by
the ``point`` part once a point, and the ``end`` part last. A line ``*@ include FILE PART``
places a part of another template there, rendered with the same fields. A field without a
value, or a garbled field, is an error that names the template and its line, in the included
template where the line comes from one. The templates are listed in
the following table.

=====================  ============================================================
Template               Contents
=====================  ============================================================
``supplies.sp``        the five supply and well sources and their ``alter`` lines
``timing.sp``          one arc: both output edges at every slew and load point
``tail.sp``            a tail from the window's end: its clamps, run and energy
``input.sp``           one input pin: both edges at every slew, at one load
``leakage.sp``         one operating point a state, at gmin 1e-18
``leakage_latch.sp``   the latch: each state written, held and run to its end
``constraint.sp``      the latch: setup, hold and pulse-width probes, one at a time
``energy_check.sp``    the energy check: both edges of one point an arc
``leakage_check.sp``   the leakage check: each device of the cell alone, and each stack
``playback.sp``        CCS playback: each output current vector into its own load
``receiver_check.sp``  the receiver check: one input pin driven through a resistance
``receiver_model.sp``  the receiver check: the same driver into C1 and C2
=====================  ============================================================

A session holds one arc, one input pin, the leakage states of one cell or one constraint table
of the latch, with every corner in it as one block. The models are loaded once a session from
the section of ``libs.tech/combined/sky130.lib.spice`` that the corners' process names, with
every ``.include`` of it expanded in place into one file (``spice::section_file``). That file
lies in ``flowell-models`` under ``TMPDIR`` (else ``/tmp``) and is named by the digest of its
text, so every copy of the project renders the same decks and the cache's keys hold. ngspice
read the combined library's ``tt`` section by its ``.lib`` statement in 5.2 s and the same text
flattened in 0.34 s, in one deck of lpflow_inputisolatch_1 on this machine, and a timing deck of
lpflow_isobufsrc_2 SLEEP→X at four points and six corners gave byte-identical records both ways
at commit 8321fa2. ``make bench`` at 5ae1ef7 spent 1.2% of its time loading models. Before a
cell's sessions are planned, every device that its subcircuit names must be defined by a
``.subckt`` or ``.model`` outside every subcircuit of that file, or the cell fails with the
device named. A block sets ``option temp``, alters every supply and
well source, and sets the side inputs, so that a block is complete in itself. A point alters
the load capacitor and the input's PWL source, and on the latch's SLEEP_B points D's PWL source
too.

``flowell characterise`` plans the sessions of every configured cell (or of one, with
``--cell``) before any runs, and runs them all on one pool of ``--jobs`` workers, each in its
own run folder ``build/run/wN/`` with ``set num_threads=1``. The latch's constraint searches
(section 8) run on the same pool. The pool starts the session with the most points first,
counted over every block, so a long session does not leave a worker idle at the end. A search
session counts ten probes a search point and one a reference run for that order. A timing
session of more than 1,000 points is split into two sessions, one for each input edge, which
costs one more model load of about 7 s. The worker that ends a cell's last session merges the
two halves by corner, runs the receiver check and writes the cell's libraries, while the other
workers go on with the next sessions. A signal stops the pool as section 10 describes.

The side state of an arc is each state of the other inputs in which the boolean difference of
the output function with respect to the arc's input is true. Each sensitising side state of an
arc gets its own timing session. At each corner the state whose cell_rise and cell_fall sum to
the most over the grid is written, and that state is the arc's ``when`` and ``sdf_cond``. Every
arc of the five combinational cells has exactly one sensitising state, so each arc runs one
session. A function that names a pin the cell has no input of, or an input that no state
sensitises, fails with the cell and the pin named.

The arcs of lpflow_inputisolatch_1 are read from its ``latch`` group (src/flow/arcs.cpp). D
drives Q through the open latch, so D to Q is ``combinational`` and ``positive_unate``, with
the side state SLEEP_B = 1 as its ``when`` and ``sdf_cond``. SLEEP_B to Q is the opening
edge, ``rising_edge`` and ``non_unate``, with no ``when``. It is measured as two edges with
SLEEP_B rising, Q rising with D = 1 and Q falling with D = 0. Each arc of the latch also runs
one session. The arcs of the isolation cells and the latch are listed in the following table.

=======================  =========  =============  ==============  ============
Cell                     Arc        timing_type    timing_sense    when
=======================  =========  =============  ==============  ============
lpflow_isobufsrc_2       A→X        combinational  positive_unate  ``!SLEEP``
lpflow_isobufsrc_2       SLEEP→X    combinational  negative_unate  ``A``
lpflow_inputiso1p_1      A→X        combinational  positive_unate  ``!SLEEP``
lpflow_inputiso1p_1      SLEEP→X    combinational  positive_unate  ``!A``
lpflow_inputisolatch_1   D→Q        combinational  positive_unate  ``SLEEP_B``
lpflow_inputisolatch_1   SLEEP_B→Q  rising_edge    non_unate       none
=======================  =========  =============  ==============  ============

The input edge is the kit's driver waveform "ramp", interpolated in slew from its
``normalized_driver_waveform`` table, starting at ``method.start_ns``. The transient window
ends ``settle_ns + settle_ns_at_last_load × load / last load`` after the ramp, where the last
load is the last entry of the cell's load index. A point whose output is not within
``final_rail_pct`` (0.5%) of the swing from its final rail by then is run again with the
window doubled, up to ``window_tries`` (four) runs in all, so the window holds the whole edge
and the whole charge of the load. The print step is the window over ``steps_per_window``, at
most ``max_step_ps``. Each point frees the plots of its analyses, because ngspice keeps every
plot of a session and its commands slow as they pile up.

Every block of a timing session sets gmin to ``leakage_gmin`` (1e-18), as the leakage session
does, because internal energy subtracts the leakage session's power over tails as long as
``tail_end_ms``. In a deck of that state alone at tt_027C_1v80, the stack node ``a_27_297#`` of
lpflow_isobufsrc_2 rests at 0.474 V with A and SLEEP high at ngspice's default of 1e-12 and at
0.384 V at 1e-15. The SLEEP to X rise then started from another state than the one whose
leakage is subtracted, and at 46138b2 its energy at the middle grid point was 0.34% below the
energy check's.

An edge can leave a node of the cell between two paths that are both off. When SLEEP of
lpflow_isobufsrc_2 rises with A high, X falls through the SLEEP nfets. The SLEEP pfets cut
``a_27_297#`` off from VPWR, and the pfets of the A path pass it towards X only until it nears
their threshold. It then falls by subthreshold current long after X has settled. In the
characteriser's record of the middle grid point at tt_027C_1v80 at b2ed6c9, it lies 0.40 V above
its static level at the end of the window (1.41 ns), and every node stays settled from 1.41 ms
on. The energy that VPB gives the node's junctions on the way belongs to the edge, because the
next edge starts from the static state.

A timing point therefore compares every node of the cell and its output, at the end of the
window, with an operating point of the state after the edge. When one lies further than
``final_rail_pct`` of the output's swing from its level, the point runs a tail. The tail starts
from the state at the end of the window (``decks/tail.sp``). A clamp on every node, a
behavioural current source of 1 S towards a source set to the node's level at the end of the
window, holds the nodes there while a release source is high. With the inputs at their final
levels this state is the tail run's operating point, and the clamps let go within a tenth of the
edge's print step. While the release source is low the clamps draw no current and add no
conductance, so the window runs are unchanged. The tail run's time counts from the end of the
window, out to ``tail_end_ms`` after the edge, with the breakpoints of a source of its own
from the edge's print step, each ``end_tail_ratio`` times later than the last, so that the steps
follow the decay. The excess of the supplies' power over the static power of the operating point
is integrated from the release to a decade after the first decade mark (the window times a
power of ten, counted from the edge's start) from which every node stays within
``final_rail_pct`` of its level, the first mark at or after the last time the largest distance
falls through that band. A point whose nodes have no such mark before ``tail_end_ms`` fails with
``status=tail``.

A capacitor released at v0 through a resistor to a source at v1 decays as exp(−t/RC), and the
source gives it v1·C·(v1 − v0). The unit tests run this case through the tail's own parts of
the deck, charging and discharging, and require that energy within 0.2% and the level one time
constant on within 0.1% of the step. At the middle grid point and the fastest, lightest point of
every arc of lpflow_isobufsrc_2 and lpflow_inputiso1p_1 and of the D to Q arc of
lpflow_inputisolatch_1, at every corner and on both edges, the tests also run the same points
as one transient of the whole edge out to ``tail_end_ms``, with breakpoints at the print step
through the window and each ``tail_ratio`` (1.1) times later after it, which is how every tail
was run before 4672b37. In a run of the tests at ec23b90 59 of the 60 tails agreed within the
bound of 1% of the whole run's tail energy, lpflow_isobufsrc_2 within 0.07% and
lpflow_inputiso1p_1 within 0.27%. The fastest, lightest D to Q rise of the latch at
tt_027C_1v80_rbb0v35 missed by 1.13% (0.3358 fJ from the window's end against 0.3320 fJ in the
whole run), and ``signoff/pending`` lists the test. With breakpoints 1.3 and 1.1 apart the tail
from the window's end came within 0.90% and 0.76% of the whole run, and the whole run gave
0.3301 fJ with ``tail_ratio`` 1.05, so both paths still move with their steps at that point by
about 0.5% of its tail. In the test run of 5ae1ef7, at the earlier upper setting, the worst of
62 tails was 0.78%, 0.50% with breakpoints 1.3 apart and 1.33% with 2 apart.

The breakpoints' ratio sets the tail's cost. The SLEEP to X rise session of
lpflow_isobufsrc_2, whose every point runs a tail, was rendered with each ratio from the decks of
5ae1ef7 and run beside its fall session, each on one core of four. The rise took 117.6 s of CPU
time with breakpoints 2 apart, 127.6 s with 1.5 and 140.9 s with 1.3, against 92.7 s for the
fall, so ``end_tail_ratio`` is 1.5. Before 4672b37 the tail was the same edge simulated again out
to ``tail_end_ms``, and in the run at d2a4515 that rise session took 634 s against 88 s for its
fall.

The tail energy is a small difference of large ones where the static power is high and the
nodes settle late. At tt_027C_1v80_rbb0v60 a D to Q rise of the latch at 0.282 ns and 0.0627 pF
settles 36.8 ms after its edge, while the static power is 20.9 pW, so the static energy over the
tail is 7.7e-13 J against a tail of 2.9e-16 J. Over the settled part of the tail the supplies'
power differs from the operating point's by about 2e-16 W either way, and the tail energy of that
point moves by up to 4% with changes to the deck that leave the circuit as it was. Its record at
d2a4515 gave 2.80e-16 J; the same one-run deck with the released clamps added gave 2.91e-16 J,
the tail from the window's end 2.92e-16 J with breakpoints 1.1 apart, and a one run with
breakpoints 1.02 apart 2.91e-16 J. Taking the static power from the run's own last time point
instead of the operating point left the spread as it was (2.80e-16 J to 2.93e-16 J). In a cut
of 112 D to Q points at tt_027C_1v80 from the decks of f7930b8, against tails from the window's
end with breakpoints 1.03 apart, the tails with breakpoints 1.5 apart differed by 0.13% at the
median and 1.20% at worst, those 1.3 apart by 0.11% and 1.33%, those 1.1 apart by 0.06% and
1.19%, and the one runs by 0.11% and 1.11%. The latch's tail energies are therefore known to
about 1%, and to a few percent at the reverse-biased corners at 27 C.

The timing deck also samples the load's voltage and its derivative for the output current, in
the same transient. It finds the times at which the output crosses 51 shares of its swing,
from 0.5% to 99.5%, closer together near both ends. It then interpolates v and dv/dt at those
times, at 119 even times between the first and the last of them, and around each corner of the
input's waveform, at 1% and 0.2% of that span before the corner and at 0, 0.2%, 0.5%, 1%, 2%
and 5% after it. The shares alone draw a line across any stretch in which little charge flows
for a long time. On lpflow_clkinvkapwr_4 at 0.5 fF the output rests near 98% of the swing
until the input's ramp ends and then moves on within a picosecond, which the shares alone
missed by up to 6% of C·ΔV. ngspice's ``deriv`` blends the slopes on both sides of a corner
over a time step or so, so a sample at the corner alone drew a line from well before it; with
forward-biased wells that line alone cost 0.45 of the 0.5% bound. Each group is
interpolated in a plot whose scale is the group, because ngspice's ``interpolate`` needs an
increasing scale, and the results are echoed as ``flowell SERIES`` lines. The voltage and its
derivative are taken from the offset on, on a scale counted from it, because ``deriv`` and
``interpolate`` fit polynomials in the scale's own values. On the absolute scale of a written
point, 0.1 s after zero, those fits failed (``ft_polyfit ... failed``), and in a
characterisation of the latch with the decks of 3df73c8 the SLEEP_B to Q rise at tt_027C_1v80
got slopes of 0 and -8.8e15 V/s among its samples, which the output current's own charge check caught at every
corner. A line that reports a failed fit now fails the session.

With SLEEP_B low the latch holds Q, and an operating point settles the cell on Q = D whatever
was stored. A point that starts with SLEEP_B low therefore first writes Q to the level
opposite its measured edge (``flow::latch_write``, src/flow/plan.cpp). SLEEP_B pulses high at
the fastest slew of the index, with D at the written level. D then moves to its level for the
point, and the cell rests until the offset, from which the point's own waveforms run as they
would from 0. The settings of the write are listed in the following table.

=====================  =====  ==============================================================
Setting                Value  Use
=====================  =====  ==============================================================
``write_pulse_ns``     0.8    width of the SLEEP_B pulse, 50% to 50%
``write_hold_ns``      0.3    from the start of the pulse's closing edge to the start of D's
                              move
``write_rest_ms``      100    from D's 50% crossing to the offset
``held_pct``           10     band around its rail, in percent of the swing, within which a
                              written or stored Q counts as held
=====================  =====  ==============================================================

The rest is needed because some nodes of the cell move for milliseconds after D has moved.
The node of D's input stage between the device gated by D and the pass device (``a_381_369#``
with D high, ``a_381_47#`` with D low) is left between two off devices. The feedback node
``a_575_47#`` is passed towards a high ``a_476_47#`` by an nfet only until it nears the nfet's
threshold. In a probe deck of the write at tt_027C_1v80_rbb0v60 (Q written low, D then raised,
gmin 1e-15, largest step 10 µs), ``a_381_369#`` and ``a_575_47#`` each lay 0.16 V from their
final levels 1 µs after D moved, and ``a_381_369#`` still lay about 2 mV from its level after
1 ms. Both lay within 0.1 mV of their levels after 10 ms. A reviewer measured the SLEEP_B to
Q fall delay 4.8 ps to 5.0 ps longer after a rest of 1 ns than from a relaxed start.

A written point is one transient from 0. A breakpoint source places a time point at every
print step from the offset through the window, and breakpoints closer than a tenth of a step
are merged, so a corner of the edge a rounding away from one adds no step. Before the offset
the run crosses the rest in coarse steps. Its largest step is ``write_rest_ms``/100 or less:
ngspice takes 1e-11 of the largest step as its smallest, and ends a run at a time point within
100 units in the last place of its stop. A time point nearer the stop than the smallest step
but outside those units leaves the run a zero step (``Timestep too small ... timestep = 0``),
which a 1 ms largest step allows at a 0.1 s stop, where a unit in the last place is 1.4e-17 s
and the smallest step 1e-14 s. So the largest step is held to half the bound that closes the
gap, 69 µs at a 0.1 s stop (``flow::largest_step_to``). In a cut of the SLEEP_B to Q timing
deck of 2536150, 36 points at six corners, a 1 ms largest step stopped 12 runs so; with the bound
none stopped, and the delays moved by less than 3e-5 of themselves. In a cut of the SLEEP_B
input deck, breakpoints that started at the edge's first corner instead of the offset left the
rising edge's charge 15% from a run with ten times the breakpoints; from the offset it agreed
within 0.01%. The run uses Gear's rule, because the trapezoidal rule rang undamped through
millisecond steps: at tt_027C_1v80, SLEEP_B to Q rise at 0.0231 ns and 3.4 fF, the
nodes of the cell ended the tail up to 29 mV from their static levels by the trapezoidal rule
and within 0.01 mV by Gear's, in cut decks run before 2536150, and the delay moved by 0.002 ps.
Every time is measured as a difference from the offset
(``meas ... trig at=OFFSET targ ...``). Every absolute time that a ``meas`` or ``tran`` needs,
such as the offset and the window's stop at each try, is rendered into the deck as text with
every digit. A ``meas`` result keeps seven significant digits and ``$&`` prints six, too few
to hold a picosecond 0.1 s after zero. For the same reason a charge up to a crossing is read
from the running integral ``integ`` at that crossing. The record then gives every time from the
offset, as for any other point.

Every timing point of the latch written before its edge runs on to its tail's end,
``tail_end_ms`` after the offset, in the same transient, with breakpoints at the print step
through the window and growing by ``tail_ratio`` after it, and its window's levels are read at
the window's stop. Every D to Q and SLEEP_B to Q point needs its tail, because the latch's
nodes relax for milliseconds after every edge measured (``a_560_413#`` ends a D to Q rise at
2.26 V against its static 1.80 V, and ``a_381_369#`` at 0.88 V against 0.40 V, at
tt_027C_1v80). A written point's window run alone would have to stop near the offset, which
holds its largest step to 69 µs through the rest, so after a write the one run's largest step is
the bound at the later stop, 1 ms (``tail_write_step``). The tail's distance from the window's
end levels is 0 by construction. In a cut of the SLEEP_B to Q deck, 24 points at six corners run
before 7fbd862, the single run took 0.73 s a point against 2.03 s for a window run and a tail
run; the delays moved by less than 3e-5 of themselves, the charges by less than 2e-4 of
themselves (q_vpb by 1.7% of 2e-17 C), and the output current samples by less than 0.9% of
their peak. The D to Q points are not written, so they run their window and then the tail from
the window's end, as every other cell's points do. In a cut of 112 D to Q points at tt_027C_1v80
of f7930b8 this took 27.2 s of CPU time against 75.5 s for one run each out to
``tail_end_ms``, and the delays of the two agreed within 1.7e-4 of themselves and their charge
from VPWR within 7e-4 of itself. The
input, receiver and energy sessions stop their written runs at the window's end, with the
69 µs largest step; the energy check's tail runs after its window, with the tail's decade marks
counted from the offset.

The SLEEP_B input session measures the rising edge after a write and the falling edge from the
open latch, both with D high (``flow::input_edges``). The D input session runs with
SLEEP_B = 1, so it writes nothing.

4. Records and failed points
============================

Every point echoes one line of the form ``flowell POINT block=CORNER id=POINT status=ok
key=value ...``, which lines of the form ``flowell SERIES block=CORNER id=POINT name=KEY
value value ...`` may follow. A series joins the point of its block and id, and one whose
point has no record is an error of the log. A block is rejected when one of its points has no record, has two, has a
status other than ``ok`` (a window that was never reached gives ``status=window``), or has a
value that is not a number or a series given twice. A rejected block fails its cell at that corner, which then gets no
Liberty file, and the error names the point. An error line in the ngspice log (``Error``,
``timestep too small``, ``simulation(s) aborted``), the warning ``non-increasing PWL time
points``, or a log without its closing ``flowell DONE`` line, fails the whole session. The
warning counts as an error because ngspice then draws another waveform than the deck asks for.
A failed point is never given a value.

A timing point that writes the latch first (section 3) fails when Q at the offset is not within
``held_pct`` of the swing from its written rail. It also fails when a node of the cell, or Q,
changed by more than ``final_rail_pct`` of the swing between the start of the rest's last
decade and the offset (the record's ``pre_off``), because the cell had then not settled before
the edge.

5. Cache
========

The records of each corner block are kept in ``build/cache/`` (``FLOWELL_CACHE`` or
``--cache`` moves it). The key of an entry is the SHA-256 of the block's rendered text, the
session's preamble, the ngspice version line, and a digest of the contents of every file named
by a ``.lib`` or ``.include`` line of the deck or of a file it names. The contents are hashed
once a run, because every kit file on the machine has the same date. A session is assembled
from the blocks that miss, so a change to one corner simulates only that corner again.

An entry is written to a temporary name and renamed. It holds a title line, the SHA-256 of its
records, and the records. An entry that does not parse, or whose digest differs, is deleted,
logged, and its block is simulated again.

A session whose run did not finish (ngspice killed, a non-zero exit code, or no closing
``flowell DONE`` line) still fails, but each block of it whose records pass the block check is
stored first, provided that a line of a later block or the closing line follows the block's
last line. That condition is needed because a point's ``SERIES`` lines come after its
``POINT`` line, so the last point written before the cut may lack some of them. A log with an
error line stores nothing. Each block kept this way is logged in one line.

The constraint searches keep entries of their own, one a corner block, as section 8
describes.

6. Measurements
===============

The measured quantities are defined in the following table. Thresholds are the kit's, in
percent of the swing of the pin's related power pin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Definition
   * - ``cell_rise``, ``cell_fall``
     - input 50% crossing to output 50% crossing
   * - ``rise_transition``, ``fall_transition``
     - 20% to 80% crossing time of the output over ``slew_derate_from_library``
   * - ``rise_capacitance``, ``fall_capacitance``
     - total charge into the pin over its swing, with the arc's side state, at the slowest
       slew below ``input_slew_below_ns`` and the load at ``input_load_index``
       (``capacitance`` is their mean)
   * - ``rise_power``, ``fall_power`` of ``internal_power``
     - energy from VPWR, KAPWR, VGND, VPB and VNB over the window of the edge whose output
       rises (falls), less the leakage of the state before the output's 50% crossing and of the
       state after it, plus the tail's energy above the static power where a node had not
       settled (section 3), and, on a rising output, less the charge given to the load at the
       output rail's voltage, C × V × (v_end − v_start), with v_end taken where the tail ends;
       in the library's energy unit, pJ
   * - ``output_current_rise``, ``output_current_fall``
     - C × dv/dt of the load on the input ramp's time axis (0 at the ramp's start), from the
       time at which 0.5% of C·ΔV has flowed to the time at which 0.5% remains, so a vector
       may start before ``reference_time``, the input's threshold crossing on the same axis;
       positive into the load on a rising output and negative on a falling one; at most 40
       points, chosen from the samples so that the charge of the written vector, drawn as
       straight lines between its points, stays within 0.5% of C·ΔV of the true charge at
       every sample
   * - ``receiver_capacitance1_rise``, ``_fall``
     - input charge over the input's own step from the start of its ramp to its threshold
       crossing, at every slew of the index, with the arc's side state and the load at
       ``input_load_index``
   * - ``receiver_capacitance2_rise``, ``_fall``
     - the same from the threshold crossing to the end of the ramp; the charge that flows
       after the ramp moves no voltage of the input and is not counted
   * - ``leakage_power``
     - power from VPWR, KAPWR, VGND, VPB and VNB at an operating point with gmin 1e-18, in
       each state of the inputs; for the latch, in each of its six states at the last time
       point of a transient that settles the state
   * - ``cell_leakage_power``
     - mean of the states
   * - ``setup_falling`` on D
     - separation of SLEEP_B's falling 50% crossing after D's 50% crossing, the smallest
       that holds; ``rise_constraint`` for D rising and ``fall_constraint`` for D falling
   * - ``hold_falling`` on D
     - separation of D's 50% crossing after SLEEP_B's falling 50% crossing, the smallest
       that holds; ``rise_constraint`` and ``fall_constraint`` as for setup
   * - ``min_pulse_width`` on SLEEP_B
     - 50%-to-50% width of a SLEEP_B high pulse, the smallest that holds, the greater of the
       two levels of D; ``rise_constraint`` only

A measurement fails its point when a crossing lies outside the window, when the output
crosses its thresholds out of order, when the output ends short of its far threshold or, for
energy, more than ``final_rail_pct`` from its final rail, when the output does not start within
10% of the swing from the rail it leaves, when the
input did not make 99% of its swing, when the input charge has the wrong sign for its edge,
when an output in a leakage state is more than 10% of the swing from the level its function
gives, or when the cell delivers power. An energy also fails its point when a node lies further
than ``final_rail_pct`` from its static level at the end of the window and no tail runs past it,
when the tail passes further than that from the levels of the window's end, or when the tail
ends the output short of its final rail. An output current fails its point when the output
crosses its shares out of order, when its samples themselves miss the true charge by more than
0.5% of C·ΔV, when a written stretch adds no charge in the edge's direction, or when more than
40 points are needed.

The written vector is chosen greedily. From each kept sample the next one is the farthest for
which the stretch's own charge error stays within a share of the bound at every sample in
between, and the share is the largest found, by halving and then bisection, at which the
running error holds the 0.5% bound over the whole vector. No stretch may add nothing or go
back, because OpenSTA integrates the currents into a voltage that must rise from sample to
sample and stops on a repeated value.

ngspice adds gmin across every junction of every device. At its default of 1e-12, and still
at 1e-15, that current is of the size of the leakage of the smallest states at 27 C, so
``leakage_gmin`` is 1e-18. In a sweep of the leakage sessions of the six cells at the six
corners and at tt_027C_1v80_rbb0v60, run at 21542e3, every state lay within 0.04% of its
figure at gmin 1e-21 when run at 1e-18, and within 0.01% from 1e-19 down. At 1e-15
lpflow_clkinvkapwr_4 with A low lay 14.3% above it at tt_027C_1v80_rbb0v60 and 11.9% above it
at tt_027C_1v80_rbb0v35. ``LeakageGminNgspice.*`` (tests/unit/test_leakage_gmin.cpp) holds
every state of every cell at every corner, and that state of lpflow_clkinvkapwr_4 at
tt_027C_1v80_rbb0v60, within 5% of its figure at 1e-21.

The latch has six leakage states, because Q holds either level while SLEEP_B is low. Each
state's ``when`` names D, SLEEP_B and Q (for example ``D&!SLEEP_B&!Q``). An operating point
lands on Q = D with SLEEP_B low whatever was written, so each state is settled by a transient
instead (src/flow/latch_leakage.cpp, decks/leakage_latch.sp, src/measure/leakage.cpp), at gmin
1e-18 with Q unloaded. The transient writes Q to the state's level as section 3 describes,
which closes the latch and moves D to the state's level. In the two states with SLEEP_B = 1 it
then opens the latch at the offset, at the fastest slew of the index. The transient continues
for ``tail_end_ms`` from the end of that opening edge, or from the offset in the states with
SLEEP_B low, with a largest step of ``tail_end_ms``/1000 and breakpoints whose distances from
that time grow from 1 µs by a factor of ``tail_ratio`` each. The state's power is that of every
source at the run's last time point. A state fails when any node of the cell moved by more than
``final_rail_pct`` of the swing over the run's last decade, when an input lies further than
that from its level, when Q is not within ``held_pct`` of the swing from its level, or when the
cell delivers power. The two states with SLEEP_B = 1, which the inputs determine, also run an
operating point with every input held at its level, and its power must agree with the run's
within 1%.

A larger separation is always the easier side of a constraint, so each value is the smallest
separation that holds, as the searches of section 8 find it (src/flow/constraint.cpp,
decks/constraint.sp). A probe is lost when Q ends within ``held_pct`` of the swing from neither
rail. Otherwise it is judged as follows.

* A setup probe holds when Q ends within ``held_pct`` of the new level and its D to Q delay,
  from D's 50% crossing to Q's last 50% crossing, is at most (1 +
  ``violation_delay_degrade_pct``/100) times that of a reference run with SLEEP_B held high at
  the same slew of D. The kit gives ``violation_delay_degrade_pct`` as 10.
* A hold probe holds when Q stays within ``held_pct`` of its stored level over the whole probe.
* A pulse-width probe holds when Q ends within ``held_pct`` of the new level.

Setup and hold probes start with the latch open and D at its old level, so the operating point
at 0 puts Q at the stored level, and the earlier of the two edges starts at ``start_ns``. A
pulse-width probe first writes Q opposite the new level as section 3 describes, with D then at
the new level. A SLEEP_B high pulse of width w follows from the offset, both of its edges at
the table's slope, so a pulse narrower than the ramp time is a triangle that peaks between 50%
and 100% of the swing. Its largest step is that of a written point's window, so it crosses the
rest in coarse steps, and breakpoints four steps apart from the offset on keep the pulse's
steps fine.
Both levels of D are searched, and the greater width is written. Every probe loads Q with the
lightest load of the cell's index, runs at gmin 1e-18 and ends ``probe_settle_ns`` (2 ns) after
its last edge. Its print step is 5 ps, which is also the largest step of a setup, hold or
reference run.

7. Grids
========

Each cell starts from the kit's own index breakpoints. ``flowell refine`` simulates the grid
and the centre of every grid rectangle at every corner, and compares each centre with
bilinear interpolation of its four corners, which is how OpenSTA reads a table. Where the
error of any delay or transition table exceeds 2.5% or 1 ps, whichever is larger, the midpoint
is added on the axis whose one-dimensional error is larger, in at most three rounds and at
most six added points on each axis. The new rectangles are probed again. A table misses only
where a probe still exceeds 5% or 2 ps.

The result is ``config/grids/CELL.toml``, a generated file that holds the index, the kit's
index it was refined from, and the worst probe of each table at each corner. The library build
reads these files and does not probe. A cell whose record holds a miss is left out of the
library, says so, and stands in ``signoff/pending``. ``make grids`` must be run when a cell, a
corner or the models change; a grid refined from another kit index is refused.

8. Constraint searches
======================

The setup, hold and pulse-width tables of the latch lie on the kit's own constraint index,
which is not refined. Setup and hold are indexed by the slew of SLEEP_B
(``related_pin_transition``) and of D (``constrained_pin_transition``), each at 0.01, 0.5 and
1.5 ns, and the pulse width by the slew of SLEEP_B alone at the same three values. Each table
is one session with a block a corner (src/flow/constraint.cpp): setup and hold at each edge of
D, and the pulse width at both levels of D, five sessions in all. The settings of the search
are listed in the following table.

==========================  =====  =========================================================
Setting                     Value  Use
==========================  =====  =========================================================
``search_first_step_ps``    50     first step at a table's first point
``search_step_ps``          10     least first step from a neighbour's result
``search_resolution_ps``    1      width of the bracket at the end, and the narrowest pulse
``search_range_ns``         5      largest separation drawn either way
``search_probes``           16     most probes a search may take
``probe_settle_ns``         2      window of a probe after its last edge
==========================  =====  =========================================================

The points of a table are searched in serpentine order (src/fit/search.cpp). The first row, at
the first slew of SLEEP_B, runs through the slews of D in order, the next row runs through them
in the opposite order, and so on. The pulse width searches every slew with D high first and
then with D low. A search starts at the mean of the
results of its finished neighbours, one step along a row or a column. Its first step is the
larger of ``search_step_ps`` and a quarter of the largest change in ramp time (0 to 100%) from
such a neighbour. A table's first point has no finished neighbour. It starts at 0 for setup and
hold and at the ramp time of its slew for a pulse width, with a first step of
``search_first_step_ps``.

From its start a search steps outward, down from a held probe and up from a lost one, and the
step doubles each time until one end holds and the other is lost. Each probe is clamped to the
range, which is ±\ ``search_range_ns`` for setup and hold and runs from
``search_resolution_ps`` to ``search_range_ns`` for a pulse width. A search that reaches a bound
without a bracket fails after it has probed the bound. The bracket is then bisected until its
ends lie within ``search_resolution_ps``, and the held end is written. A search takes at most
``search_probes`` probes, so a search that needs a 17th fails. A bracket without a held end and
a lost end fails as well, and each failure names both ends. A probe cannot be judged, and fails
its search, when Q does not start within ``held_pct`` of its level, when a setup probe's Q ends
at the new level without crossing half its swing, when a value is missing, or when the
separation that ngspice measures differs from the one drawn by more than 0.05 ps. A setup
session first runs its reference runs, one a slew of D at each corner. A reference run in which
Q does not start at its old level, or does not cross half its swing after D and end within
``held_pct`` of the new level, fails the corner. The first search that fails ends its corner's
block.

At eab1e68 the 84 searches of tt_027C_1v80 and tt_125C_1v80_rbb0v60 took 10.46 probes on
average and 12 at most, and a probe took 0.085 s on average. At the same commit a step of
2.5 ps instead of 5 ps moved the ``setup_falling`` ``rise_constraint`` table of tt_027C_1v80 by
0.8 ps at most and took 1.7 times as long.

``flowell characterise`` runs these sessions on the pool of section 3. Each session runs one
ngspice process in pipe mode (``ngspice -p``, src/spice/interactive.cpp) in its worker's run
folder, with stderr joined to stdout. The preamble is written to the folder as ``NAME.cir``
and sourced once, so the models are loaded once a session. The block of a
corner is sent next, and then one probe at a time, each followed by the echo of a numbered
marker. The output is read up to that marker before the next probe is sent, and every probe
ends with ``destroy all``. Any error line of section 4 or the warning ``non-increasing PWL time
points`` fails the session, and so does an end of output before the marker, which is a
simulator fault. A probe must print exactly one record, of its own block and id, with
``status=ok``. The commands sent are kept in the run folder as ``NAME.commands``, the output as
``NAME.transcript``, and each probe's separation and outcome as ``NAME.probes``, NAME being the
session's name.

Each corner block is stored in the cache when its searches complete. Its key covers the
preamble, the ngspice version line and the included files as section 5 describes, and in place
of the block's text it covers the block, the probe of every point drawn at its table start, the
reference runs and the search settings. The entry holds each point's result, its held and lost
ends and its number of probes, with the reference delays. A block whose search failed is not
stored.

9. Liberty output
=================

The header copies the kit's conventions (units, thresholds, the driver waveform "ramp" and its
normalized table, ``technology``, ``delay_model``) and names ``operating_conditions`` as the
corner, with process 1 and the corner's voltage and temperature. ``voltage_map`` gives VPWR,
KAPWR, VGND, VPB and VNB at the corner's biased values, and VDD at the corner's VPWR, because
OpenSTA's ``ccs_ceff`` calculator looks up a supply named VDD. Every delay and transition
table gives its own ``index_1`` and ``index_2`` under the one template ``flowell_delay``, and
every header holds the same templates, so the headers of all cells are identical.

Each cell carries its area and footprint, ``always_on`` where the kit gives it, pg_pin groups
with ``related_bias_pin`` on every power and ground pin (KAPWR takes the nwell pin VPB),
``related_power_pin`` and ``related_ground_pin`` on every signal pin, ``function``,
``timing_sense`` and ``timing_type`` on every arc, ``when`` and ``sdf_cond`` on every arc
with a side state, NLDM delay and transition tables,
``internal_power`` with ``rise_power`` and ``fall_power`` on every arc, ``leakage_power`` a
state and ``cell_leakage_power``. The isolation cells carry ``is_isolation_cell``,
``isolation_cell_enable_pin`` on SLEEP, ``isolation_cell_data_pin`` on A and
``power_down_function`` on X as the kit's header gives them. They have no KAPWR port, so they
have pg_pins VPWR, VGND, VPB and VNB only, and their signal pins relate to VPWR and VGND. The
power tables use the template ``flowell_power``
(``input_transition_time`` by ``total_output_net_capacitance``), and their unit is
``capacitive_load_unit`` × ``voltage_unit``\ ², 1 pJ, which is how OpenSTA scales them. Values
have six significant digits.

The latch, lpflow_inputisolatch_1, has the same pg_pins as the isolation cells. It carries
the kit's ``latch ("IQ","IQ_N")`` group with ``enable : "SLEEP_B"`` and ``data_in : "D"``, and
Q carries ``function : "IQ"``. Its timing groups state the ``timing_type`` of section 3 for
each arc, and its pins carry ``clock`` as the kit's header gives it. ``is_isolation_cell``,
``isolation_cell_enable_pin`` on SLEEP_B, ``isolation_cell_data_pin`` on D and
``power_down_function`` on Q are copied from the kit's header as for the isolation cells. Each
of its six ``leakage_power`` groups has a ``when`` that names Q. D carries a ``setup_falling``
and a ``hold_falling`` timing group related to SLEEP_B, each with a ``rise_constraint`` for D
rising and a ``fall_constraint`` for D falling, under the ``lu_table_template``
``flowell_constraint`` (``related_pin_transition`` by ``constrained_pin_transition``). SLEEP_B
carries a ``min_pulse_width`` timing group related to itself with a ``rise_constraint`` only,
for a high pulse, under the ``lu_table_template`` ``flowell_pulse``
(``related_pin_transition``).

No input pin of the library carries ``internal_power``. The latch draws energy on edges that
change no output, when D switches while SLEEP_B is low and when SLEEP_B falls. A reviewer
measured 8.36 fJ for SLEEP_B falling and ±2 fJ for D while the latch is closed. That input
power is not built.

Every timing group also carries ``output_current_rise`` and ``output_current_fall``, one
``vector`` a grid point under the ``output_current_template`` ``flowell_current``
(``input_net_transition``, ``total_output_net_capacitance``, ``time``). A vector gives its
point's slew and load as ``index_1`` and ``index_2``, its times in ns as ``index_3``, its
currents in mA as ``values``, and ``reference_time``. An input pin carries a
``receiver_capacitance`` group with the four tables by slew under the ``lu_table_template``
``flowell_receiver`` (``input_net_transition``) at each corner where its tables pass the
receiver check of section 11. ``flowell characterise`` runs that check on the tables it has
just measured, leaves out those of a corner where either edge misses at any drive, and prints
each row that misses. In the run of ``.ci/run`` at 4dfbcf8 the tables of every input pin of the
six cells missed at every corner, so no library carries them, and ``signoff/pending`` lists
every pin with its measured errors. The form follows what OpenSTA 3.1.0 does with it, which
was read in its Liberty reader and its ``ccs_ceff`` calculator and tried on small libraries
with the installed ``sta``. OpenSTA looks a vector's template up among
``output_current_template`` groups only, so the template is not an ``lu_table_template``. It
keeps one ``reference_time`` a slew, the last it reads, so every load of a slew carries the
same one, and the characteriser refuses a grid whose loads disagree. It integrates a vector's
currents from 0 V at its first sample, divides by the vector's load and sets the last voltage
to VDD, and it stops on a voltage that repeats. A vector that holds about 99% of C·ΔV, with no
stretch that adds nothing, therefore reaches VDD only at its last point. OpenSTA 3.1.0 reads
pin-level receiver capacitance without a message but no delay calculator of it uses the
tables; ``ccs_ceff`` lumps the receiver into its load.
``flowell merge`` refuses headers that differ and a cell given twice. The samples under
``liberty/`` (lpflow_clkinvkapwr_4 at tt_027C_1v80 and tt_125C_1v80_rbb0v35) are rebuilt by
``make`` and compared by signoff's ``rebuilt`` check.

10. Errors
==========

A missing kit file, an unknown cell or corner, a garbled configuration or template field, or
a failed point stops that cell's job with a message that names the file and line or the point.
A receiver check that can't run, because its session fails, fails the cell at every corner.
The one exception is an unreadable cache entry, which is simulated again. Liberty files and
cache entries are written to a temporary name and renamed, and a corner that fails has its
earlier file removed, so nothing half-written or stale is left.

A constraint session fails the latch at every corner when its ngspice prints an error line or
the PWL warning, ends before a marker, or exits with a code other than 0, and when a probe
prints no record of its own, two records, or a failed or garbled one. A search that fails, or a
reference run that fails (section 8), fails the latch at its corner only.

Each ngspice run, in batch or pipe mode, is started through ``/bin/sh -c`` in a process group
of its own, so a terminal's Ctrl-C reaches flowell alone. On SIGINT, SIGTERM or SIGHUP, flowell
kills the process group of every running ngspice with SIGKILL, starts no further session,
writes no library, prints one line that names the signal and exits with 128 plus the signal
number (130 for SIGINT). An ignored SIGHUP, as under ``nohup``, stays ignored. The blocks that
were complete are kept in the cache (section 5).

11. Proof
=========

``signoff run signoff/flowell.toml`` reads every library with OpenSTA and Yosys, simulates the
logic, runs delays and slews again on and between grid points within 5% or 2 ps, compares
capacitance, leakage and each pin's rise plus fall energy within a factor of 1.35, and compares
tt_027C_1v80 with the kit's tt_025C_1v80 tables at a median of 25%. Its ``bias_sign`` fault
flips the bias of tt_125C_1v80_rbb0v35 in a copy of the project, whose build characterises
lpflow_clkbufkapwr_1 again (``make CHARACTERISE_CELL=...``) and merges libraries of that cell
alone, and its ``arcs`` check must fail. The other cells' files at that corner keep the
reverse-biased ``voltage_map``, and ``flowell merge`` refuses cells whose headers differ, so a
merge of every cell fails there. A build of every cell with the flipped bias fails instead,
because the latch's pulse-width search then holds at both ends of its range (at 1 ps), which is
no catch. Each fault's copy configures CMake afresh, and ccache gives it the main build's
objects. Its two CCS faults, ``ccs_time_ps`` and ``ccs_swap_edges``, each run ``make
check-ccs`` with ``CCS_CELLS`` set to the one cell that their ``says`` line names, so they check that cell
alone. The parts of the design not built yet stand in ``signoff/pending``.

Signoff sums the two edges of a pin's energy, so a swap of ``rise_power`` and ``fall_power``
passes it. Flowell's own checks read each figure back from the merged library of every corner
and simulate it again with a deck of their own. ``make crosscheck`` runs the energy and leakage
checks on every cell and the constraint check on the latch, and ``flowell range`` of section 2
on every cell, and ``.ci/run`` fails when a row fails or a check can't run. The checks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Check
     - Second simulation
     - Bound
   * - ``flowell crosscheck --figure energy``
     - For every arc, at the middle grid point of its written tables, both edges: static power
       from an operating point before and after the edge, the edge in a window twice as long
       as the characteriser's first window and doubled until the output is within 0.5% of its
       rail, the charge of every source by ``meas integ``, a tail as in section 3 with
       breakpoints 300 a window and 1.05 apart, so that its time points differ from the
       characteriser's, and the internal energy computed in the deck itself. ``rise_power`` and
       ``fall_power`` are each compared with their own edge.
     - 2% of each
   * - ``flowell crosscheck --figure leakage``
     - For every state, at the temperature and supplies that the library states and at gmin
       1e-19, a switch-level evaluation gives each node of the cell's subcircuit a rail. Each
       device whose nodes all have rails is copied alone on four sources of its own and held
       at those levels. The devices joined through nodes without a rail form a stack, which
       is copied as one unit, wired as in the cell, with those inner nodes free and every
       other node on a source of its own. The figure is the sum of the powers of the devices
       alone and of the stacks, and the share of the off devices and off stacks is printed
       with it. ``cell_leakage_power`` is compared with the mean of the states. Each state
       that the inputs determine is also compared with the whole cell's operating point in
       the same deck. The latch's four states with SLEEP_B low have no such row, because an
       operating point lands on Q = D whatever was written. The deck writes its gmin
       itself, below the method's, so that current which the method's gmin adds shows
       against the whole cell.
     - 10%, and 5% against the whole cell
   * - ``flowell crosscheck --figure constraint``
     - For every written setup, hold and pulse-width table of the latch at every corner, at its
       middle grid point (src/check/constraint.cpp), by the searches' own decks and
       classifier. D moving at a separation 5 ps larger than the written value must be held,
       and at one 5 ps smaller lost. A pulse 5 ps wider than written must hold at both levels
       of D, and one 5 ps narrower must be lost at one of them. The tables of every corner
       are probed in one ngspice process in pipe mode.
     - held at +5 ps, lost at −5 ps

In the switch-level evaluation an on nfet passes a rail below half the supply and an on pfet
passes a rail above it. A node reached only through the other kind of device takes no rail,
because it settles about a threshold from the rail. A stack is off unless devices that
conduct at the voltages of its run join two of its outer nodes. A node without a rail fails
the check when it is a gate or a bulk, or when fewer than two devices reach it by drain or
source.

The ports alone leave the storage loop of lpflow_inputisolatch_1 without a level in the states
with SLEEP_B low. The check therefore seeds Q at the level of the state and ``a_476_47#``, the
gate of the inverter that drives Q, at the opposite level (src/check/leakage.cpp). It holds the
seeds as it holds the ports, and every other node takes its level by the switch-level rules
above. Each seed that is no port must be driven to its own level again by the levels of the
other nodes, and seeds that contradict the netlist fail the check, naming the state. The
latch's ``sky130_fd_pr__special_nfet_01v8`` devices are read as nfets.

The stacks of the isolation cells are listed in the following table, from the check's session
for both cells at every corner at commit 7fb3945. In each state the sum of the devices alone
and the stack lies within 0.04% of the cell's own power in the same deck. In an earlier run of
the same session, in which an on device of either kind passed every rail, ``a_27_297#`` of
lpflow_isobufsrc_2 in state A&SLEEP and ``a_150_297#`` of lpflow_inputiso1p_1 in state
!A&SLEEP were held at 0 V. The sum of the devices alone then came to 2.2 times the cell's
power for the first at tt_027C_1v80, and to 9.4 times for the second at tt_027C_1v80 and 28
times at tt_027C_1v80_rbb0v60.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 16 24

   * - Cell
     - State
     - Stack
     - Inner node
     - Inner node voltage
   * - ``lpflow_isobufsrc_2``
     - !A&SLEEP
     - X1, X2, X4, X5
     - ``a_27_297#``
     - 1.73 V to 1.94 V
   * - ``lpflow_isobufsrc_2``
     - A&SLEEP
     - X1, X2, X4, X5
     - ``a_27_297#``
     - 0.29 V to 0.45 V
   * - ``lpflow_inputiso1p_1``
     - !A&SLEEP
     - X0, X4
     - ``a_150_297#``
     - 0.29 V to 0.47 V
   * - ``lpflow_inputiso1p_1``
     - A&SLEEP
     - X0, X4
     - ``a_150_297#``
     - 1.75 V to 1.96 V

At 46138b2 neither run of an edge held the tail of section 3. The check's window, twice the
characteriser's, held more of it, and SLEEP to X ``fall_power`` of lpflow_isobufsrc_2 missed the
check by 3.5% to 9.9% at every corner. The following table gives that ``fall_power`` at the
middle grid point (0.282311 ns, 0.0150691 pF) as written at 46138b2, and the tail, the written
value and the check's value from the characterisation and the check of the cell at b2ed6c9.
At b2ed6c9 both runs end in the static state, and they agree within 0.25%. With these decks
the SLEEP to X rise of lpflow_inputiso1p_1 runs a tail at every point too, for ``a_150_297#``
when SLEEP rises with A low.

=====================  ===========  ==========  ===========  ===========  =========
Corner                 46138b2      Tail (pJ)   Written      Check        Error (%)
                       (pJ)                     (pJ)         (pJ)
=====================  ===========  ==========  ===========  ===========  =========
tt_027C_1v80           −0.00136280  0.00046603  −0.00089680  −0.00089796  0.129
tt_027C_1v80_rbb0v30   −0.00132272  0.00049592  −0.00082682  −0.00082761  0.096
tt_027C_1v80_rbb0v60   −0.00122910  0.00052144  −0.00070771  −0.00070736  0.049
tt_125C_1v80           −0.00052698  0.00032928  −0.00019772  −0.00019795  0.118
tt_125C_1v80_rbb0v30   −0.00082653  0.00041592  −0.00041063  −0.00041163  0.243
tt_125C_1v80_rbb0v60   −0.00091282  0.00048673  −0.00042615  −0.00042625  0.023
=====================  ===========  ==========  ===========  ===========  =========

On the SLEEP_B edges of the latch the energy check writes Q first with ``flow::latch_write``,
as the characteriser does (src/check/energy.cpp). An operating point would settle the held
latch on Q = D, so the check runs the write alone to ``tail_end_ms`` with SLEEP_B held low and
takes each node's level at the end as its held level. Every node must stay within 0.5% of the
swing from that level over the run's last decade. The edge's own run then gives the static
power before the edge at the offset, where Q must lie within ``held_pct`` of the swing from its
written rail and every node within 0.5% of the swing from its held level.

The constraint check fails when a group or table is missing, doubled or garbled, or when a
table's index differs from the kit's constraint index.

``flowell playback`` checks the CCS data of one cell in every merged library, and ``make
check-ccs`` runs it on every cell and fails when any cell fails. Its two parts are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Check
     - Second simulation
     - Bound
   * - CCS playback
     - Every vector of ``output_current_rise`` and ``output_current_fall`` of every arc, at
       every grid point and corner, is played in one session a cell as a PWL current into a
       capacitor of its ``index_2``. The current is zero before the vector's first time and
       after its last, and the output starts at the rail it leaves. The output's threshold
       crossing in the edge's direction, less ``reference_time``, is compared with the same
       point's ``cell_rise`` or ``cell_fall``, and the charge with C·ΔV, ΔV being the voltage
       of the output's ``related_power_pin`` in ``voltage_map``. A vector that never crosses
       its threshold in its edge's direction is a miss.
     - delay 5% or 2 ps, whichever is larger, and charge 2%
   * - receiver capacitance
     - For each input pin and both of its edges, at the temperature and supplies that each
       library states, with the arc's side state and the output loaded by the
       ``method.input_load_index``-th load of ``cell_rise``, the kit's ramp drives the pin
       through 2, 5 and 15 kohm, each from two slews of the index of
       ``receiver_capacitance1`` of that edge: its first point, and the mean of its points
       ⌈n/2⌉ and ⌈n/2⌉ + 1 for n points (0.242351 ns for the twelve slews from 0.01 ns to
       1.5 ns). For each of these six drives the pin's 20%-to-80% time over
       ``slew_derate_from_library`` must lie in the index of ``receiver_capacitance1`` and
       ``receiver_capacitance2`` of that edge, and C1 and C2 are interpolated linearly at it.
       The same source and resistance then drive a capacitor whose charge is C1 times the
       voltage step before the pin's threshold and C2 times the step beyond it. The
       source-to-pin delay at the threshold and the pin's 50%-to-90% time of the two runs are
       compared.
     - 3% each, at every drive

Each played timing group must state its arc's ``timing_type`` and ``timing_sense``. The
receiver check drives each pin of the latch with the edges of its input session
(``flow::input_edges``). Before the rising SLEEP_B edge of its transistor run it writes Q as
section 3 describes, with breakpoints through the window and every time taken from the offset,
and it fails when Q at the offset is not within ``held_pct`` of the swing from its written rail
(src/check/receiver.cpp).

``flowell playback`` prints a line for each corner, arc and edge with its worst delay error
(as a share of its bound) and worst charge error and the points where they lie, a line for
each vector that misses, a line for each pin, edge and drive of the receiver check, a line
for each pin whose receiver capacitance is left out, and a verdict line. It exits with 0 only when
every line passed. A pin without a ``receiver_capacitance`` group at a corner must have a row
``ccs:receiver_capacitance:CELL/PIN/CORNER`` in ``signoff/pending``, where ``*`` in a row
matches any text, and a pin that has the group must have none, so the list of left-out tables
and the libraries cannot drift apart.

A check fails, and names what it could not read, when a library, a cell, a group or a table is
missing or garbled, when ngspice prints an error or does not finish, or when a point fails.
