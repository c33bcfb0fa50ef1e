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
tt_027C_1v80_rbb0v60   27                0.60      −0.60    2.40
tt_125C_1v80           125               0.00      0.00     1.80
tt_125C_1v80_rbb0v30   125               0.30      −0.30    2.10
tt_125C_1v80_rbb0v60   125               0.60      −0.60    2.40
=====================  ================  ========  =======  =======

A corner's name must begin with the kit's name for its process, temperature and supply
(``tt_027C_1v80``), and the bias suffix follows it. Every corner of a session must use the
same process, because a session loads one model section.

3. Sessions and decks
=====================

A deck template is a plain SPICE file with ``{{name}}`` fields, cut into parts by lines of the
form ``*@ part NAME``. The lines before the first marker are the title. The session
assembler renders the title and ``preamble`` once, the ``block`` part once a corner followed by
the ``point`` part once a point, and the ``end`` part last. A field without a value, or a
garbled field, is an error that names the template and its line. The templates are listed in
the following table.

=====================  ============================================================
Template               Contents
=====================  ============================================================
``supplies.sp``        the five supply and well sources and their ``alter`` lines
``timing.sp``          one arc: both output edges at every slew and load point
``input.sp``           one input pin: both edges at every slew, at one load
``leakage.sp``         one operating point a state, at gmin 1e-15
``energy_check.sp``    the energy check: both edges of one point an arc
``leakage_check.sp``   the leakage check: each device of the cell alone, and each stack
``playback.sp``        CCS playback: each output current vector into its own load
``receiver_check.sp``  the receiver check: one input pin driven through 5 kohm
``receiver_model.sp``  the receiver check: the same driver into C1 and C2
=====================  ============================================================

A session holds one arc, one input pin or the leakage states of one cell, with every corner
in it as one block. The models are loaded once a session from
``libs.tech/combined/sky130.lib.spice``. A block sets ``option temp``, alters every supply and
well source, and sets the side inputs, so that a block is complete in itself. A point alters
the load capacitor and the input's PWL source.

``flowell characterise`` plans the sessions of every configured cell (or of one, with
``--cell``) before any runs, and runs them all on one pool of ``--jobs`` workers, each in its
own run folder ``build/run/wN/`` with ``set num_threads=1``. The pool starts the session with
the most points first, counted over every block, so a long session does not leave a worker
idle at the end. A timing session of more than 1,000 points is split into two sessions, one
for each input edge, which costs one more model load of about 7 s. The worker that ends a
cell's last session merges the two halves by corner, runs the receiver check and writes the
cell's libraries, while the other workers go on with the next sessions. A signal stops the
pool as section 9 describes.

The side state of an arc is each state of the other inputs in which the boolean difference of
the output function with respect to the arc's input is true. Each sensitising side state of an
arc gets its own timing session. At each corner the state whose cell_rise and cell_fall sum to
the most over the grid is written, and that state is the arc's ``when`` and ``sdf_cond``. Every
arc of the five cells has exactly one sensitising state, so each arc runs one session. A
function that names a pin the cell has no input of, or an input that no state sensitises,
fails with the cell and the pin named. The isolation cells' arcs are listed in the following
table.

=====================  =======  ==============  ===========
Cell                   Arc      timing_sense    when
=====================  =======  ==============  ===========
lpflow_isobufsrc_2     A→X      positive_unate  ``!SLEEP``
lpflow_isobufsrc_2     SLEEP→X  negative_unate  ``A``
lpflow_inputiso1p_1    A→X      positive_unate  ``!SLEEP``
lpflow_inputiso1p_1    SLEEP→X  positive_unate  ``!A``
=====================  =======  ==============  ===========

The input edge is the kit's driver waveform "ramp", interpolated in slew from its
``normalized_driver_waveform`` table, starting at ``method.start_ns``. The transient window
ends ``settle_ns + settle_ns_at_last_load × load / last load`` after the ramp, where the last
load is the last entry of the cell's load index. A point whose output is not within
``final_rail_pct`` (0.5%) of the swing from its final rail by then is run again with the
window doubled, up to ``window_tries`` (four) runs in all, so the window holds the whole edge
and the whole charge of the load. The print step is the window over ``steps_per_window``, at
most ``max_step_ps``. Each point frees the plots of its analyses, because ngspice keeps every
plot of a session and its commands slow as they pile up.

Every block of a timing session sets gmin to ``leakage_gmin`` (1e-15), as the leakage session
does. In a deck of that state alone at tt_027C_1v80, the stack node ``a_27_297#`` of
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
``final_rail_pct`` of the output's swing from its level, the point runs a tail. The tail is the
same edge simulated again up to ``tail_end_ms``, with the breakpoints of a source of its own.
They lie the window over ``tail_steps_per_window`` apart through the window, so that the tail
passes through the levels of the window's end, and then each ``tail_ratio`` times later than
the last, so that the steps follow the decay. The excess of the supplies' power over the static
power of the operating point is integrated from the end of the window to a decade after the
first decade mark (the window times a power of ten) from which every node stays within
``final_rail_pct`` of its level. A point whose nodes have no such mark before ``tail_end_ms``
fails with ``status=tail``.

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
increasing scale, and the results are echoed as ``flowell SERIES`` lines.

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
     - power from VPWR, KAPWR, VGND, VPB and VNB at an operating point with gmin 1e-15, in
       each state of the inputs
   * - ``cell_leakage_power``
     - mean of the states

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
sample and stops on a repeated value. The gmin of 1e-15 is needed because ngspice's default
of 1e-12 across every junction adds current of the size of the true leakage.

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

8. Liberty output
=================

The header copies the kit's conventions (units, thresholds, the driver waveform "ramp" and its
normalized table, ``technology``, ``delay_model``) and names ``operating_conditions`` as the
corner, with process 1 and the corner's voltage and temperature. ``voltage_map`` gives VPWR,
KAPWR, VGND, VPB and VNB at the corner's biased values, and VDD at the corner's VPWR, because
OpenSTA's ``ccs_ceff`` calculator looks up a supply named VDD. Every table gives its own
``index_1`` and ``index_2`` under the one template ``flowell_delay``, so the headers of all
cells are identical.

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
``capacitive_load_unit`` × ``voltage_unit``², 1 pJ, which is how OpenSTA scales them. No cell
of this library has an input that switches no output, so no input pin carries
``internal_power``. Values have six significant digits.

Every timing group also carries ``output_current_rise`` and ``output_current_fall``, one
``vector`` a grid point under the ``output_current_template`` ``flowell_current``
(``input_net_transition``, ``total_output_net_capacitance``, ``time``). A vector gives its
point's slew and load as ``index_1`` and ``index_2``, its times in ns as ``index_3``, its
currents in mA as ``values``, and ``reference_time``. An input pin carries a
``receiver_capacitance`` group with the four tables by slew under the ``lu_table_template``
``flowell_receiver`` (``input_net_transition``) at each corner where its tables pass the
receiver check of section 10. ``flowell characterise`` runs that check on the tables it has
just measured, leaves out those of a corner where either edge misses, and prints the errors.
The tables of every input pin miss at every corner, except those of lpflow_isobufsrc_2 pin A
at tt_027C_1v80_rbb0v30 and tt_027C_1v80_rbb0v60, so only those two libraries carry them, and
``signoff/pending`` lists the others. The form follows what OpenSTA 3.1.0 does with
it, which was read in its Liberty reader and its ``ccs_ceff`` calculator and tried on small
libraries with the installed ``sta``. OpenSTA looks a vector's template up among
``output_current_template`` groups only, so the template is not an ``lu_table_template``. It
keeps one ``reference_time`` a slew, the last it reads, so every load of a slew carries the
same one, and the characteriser refuses a grid whose loads disagree. It integrates a vector's
currents from 0 V at its first sample, divides by the vector's load and sets the last voltage
to VDD, and it stops on a voltage that repeats. A vector that holds about 99% of C·ΔV, with no
stretch that adds nothing, therefore reaches VDD only at its last point. OpenSTA 3.1.0 reads
pin-level receiver capacitance without a message but no delay calculator of it uses the
tables; ``ccs_ceff`` lumps the receiver into its load.
``flowell merge`` refuses headers that differ and a cell given twice. The samples under
``liberty/`` (lpflow_clkinvkapwr_4 at tt_027C_1v80 and tt_125C_1v80_rbb0v60) are rebuilt by
``make`` and compared by signoff's ``rebuilt`` check.

9. Errors
=========

A missing kit file, an unknown cell or corner, a garbled configuration or template field, or
a failed point stops that cell's job with a message that names the file and line or the point.
A receiver check that can't run, because its session fails, fails the cell at every corner.
The one exception is an unreadable cache entry, which is simulated again. Liberty files and
cache entries are written to a temporary name and renamed, and a corner that fails has its
earlier file removed, so nothing half-written or stale is left.

Each ngspice run is started through ``/bin/sh -c`` in a process group of its own, so a
terminal's Ctrl-C reaches flowell alone. On SIGINT, SIGTERM or SIGHUP, flowell kills the
process group of every running ngspice with SIGKILL, starts no further session, writes no
library, prints one line that names the signal and exits with 128 plus the signal number (130
for SIGINT). An ignored SIGHUP, as under ``nohup``, stays ignored. The blocks that were complete
are kept in the cache (section 5).

10. Proof
=========

``signoff run signoff/flowell.toml`` reads every library with OpenSTA and Yosys, simulates the
logic, runs delays and slews again on and between grid points within 5% or 2 ps, compares
capacitance, leakage and each pin's rise plus fall energy within a factor of 1.35, and compares
tt_027C_1v80 with the kit's tt_025C_1v80 tables at a median of 25%. Its ``bias_sign`` fault
flips the bias of tt_125C_1v80_rbb0v60 in a copy of the project, and its ``arcs`` check must
fail. The parts of the design not built yet stand in ``signoff/pending``.

Signoff sums the two edges of a pin's energy, so a swap of ``rise_power`` and ``fall_power``
passes it. Flowell's own checks read each figure back from the merged library of every corner
and simulate it again with a deck of their own. ``make crosscheck`` runs both on every cell,
and ``.ci/run`` fails when a row fails or a check can't run. The checks are listed in the
following table.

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
       1e-15, a switch-level evaluation gives each node of the cell's subcircuit a rail. Each
       device whose nodes all have rails is copied alone on four sources of its own and held
       at those levels. The devices joined through nodes without a rail form a stack, which
       is copied as one unit, wired as in the cell, with those inner nodes free and every
       other node on a source of its own. The figure is the sum of the powers of the devices
       alone and of the stacks, and the share of the off devices and off stacks is printed
       with it. ``cell_leakage_power`` is compared with the mean of the states.
     - 10%

In the switch-level evaluation an on nfet passes a rail below half the supply and an on pfet
passes a rail above it. A node reached only through the other kind of device takes no rail,
because it settles about a threshold from the rail. A stack is off unless devices that
conduct at the voltages of its run join two of its outer nodes. A node without a rail fails
the check when it is a gate or a bulk, or when fewer than two devices reach it by drain or
source.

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
       ``method.input_load_index``-th load of ``cell_rise``, the kit's ramp at the receiver
       table's first slew drives the pin through 5 kohm. The pin's 20%-to-80% time over
       ``slew_derate_from_library`` must lie in the index of ``receiver_capacitance1`` and ``receiver_capacitance2`` of that edge, and
       C1 and C2 are interpolated linearly at it. The same source and resistance then drive a
       capacitor whose charge is C1 times the voltage step before the pin's threshold and C2
       times the step beyond it. The source-to-pin delay at the threshold and the pin's
       50%-to-90% time of the two runs are compared.
     - 3% each

``flowell playback`` prints a line for each corner, arc and edge with its worst delay error
(as a share of its bound) and worst charge error and the points where they lie, a line for
each vector that misses, a line for each pin and edge of the receiver check, a line for each
pin whose receiver capacitance is left out, and a verdict line. It exits with 0 only when
every line passed. A pin without a ``receiver_capacitance`` group at a corner must have a row
``ccs:receiver_capacitance:CELL/PIN/CORNER`` in ``signoff/pending``, where ``*`` in a row
matches any text, and a pin that has the group must have none, so the list of left-out tables
and the libraries cannot drift apart.

A check fails, and names what it could not read, when a library, a cell, a group or a table is
missing or garbled, when ngspice prints an error or does not finish, or when a point fails.
