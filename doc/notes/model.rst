Real-number model
=================

The model is an event-driven SystemVerilog plant (``model/dll_plant.sv``) that takes the control logic's outputs
and returns what the transistor blocks give it: the logic clock and the TDC readout. It holds the divider, the
line, the tap mux with the enable generator, and the ring with its readout. Every ck0 rising edge launches one
set of tap edges, computed from the codes that the segments hold. The plant runs in Icarus alone, so delays are
ordinary scheduled events. The same compiled plant serves every corner, because its figures are read at run
time.

Ports
-----

====================  =========  ===================================================================
port                  direction  meaning
====================  =========  ===================================================================
coarse[2:0]           in         coarse code, shared by the four segments
fine0..fine3[3:0]     in         fine code of each segment
sel[2:0]              in         tap mux select code (0 lock to 7 zero)
bypass                in         toff bypassed in the enable generator
ring_rst              in         ring reset and readout clear
rst                   in         divider and enable generator reset
clk_logic             out        a quarter of the input rate, stopped in reset
tdc_q[20:0]           out        state latches as the readout holds them
tdc_n[3:0]            out        ripple count of entries into state 0
tdc_m[3:0]            out        latch copy of the count, open from state 18 to 38
tdc_sign              out        arbiter output, high when the delayed stop came first
line_error_ps         out        monitor, line end less half a period, for every launched edge
enable_width_ps       out        monitor, width of the last enable
assertion_failures    out        monotonic-code and capped-enable assertions so far
====================  =========  ===================================================================

Parameters
----------

The plant reads the file named by ``+plant=FILE``. Each line holds a name and a number, an array element is
written as ``name[index]``, and ``#`` starts a comment line. A scalar can be overridden by a plusarg of the same
name (``+period_ps=1666.67``). The tables of segment departures take two indices, segment then coarse code
(``low_offset_ps[0][3]``). An unknown name, a line that is not a name and a number, or a missing required
figure stops the run with a fatal error.

=================  ========  ==========================================================  ==================
name               unit      meaning                                                      source
=================  ========  ==========================================================  ==================
period_ps          ps        input period                                                 run setting
coarse_ps[c]       ps        mean segment delay at coarse code c and fine code 0          line bench
fine_span_ps[c]    ps        delay that fine code 15 adds at coarse code c                line bench
fine_shape[f]      1         share of the fine span at fine code f (linear by default)    line bench
low_offset_ps      ps        [k][c], segment k less the mean segment at fine 0            line bench
high_offset_ps     ps        [k][c], segment k less the mean segment at fine 15           line bench
offset_ps[k]       ps        constant added to segment k (0 by default)                   run setting
fall_ps[k]         ps        fall delay less rise delay of segment k                      line bench
gain[k]            1         delay scale of segment k (1 by default)                      run setting
start_ps[s]        ps        start path delay of select code s                            0
stop_ps[s]         ps        stop path delay less the zero mode's, select code s          enable fit
toff_ps            ps        delay added to stop                                          enable fit
tail_ps            ps        enable run past the second edge                              enable fit
cap_ps             ps        enable run past the fall of start when no stop comes         enable fit
arm_ps             ps        stop flop ready after the fall of start                      0
arbiter_ps         ps        arbiter offset                                               0
step_ps            ps        TDC step                                                     enable fit
dead_ps            ps        enable time that the ring loses                              enable fit
ring_start         steps     ring phase that its reset leaves (27.5)                      run setting
duty_ps            ps        ck0 high time less half a period                             0
ck0b_skew_ps       ps        ck0b rising edge after the fall of ck0                       0
measure_cycle      cycles    input cycle after clk_logic rises whose edges are measured   2
update_cycle       cycles    input cycle in which the segments capture new codes          1
=================  ========  ==========================================================  ==================

Toff, tail, step, and the coarse and fine delays of all eight coarse codes are required.

Equations
---------

Segment k (k = 0 to 3) at coarse code c and fine code f delays a rising edge by

.. math::

   d_k = g_k \left( L_{kc} + (H_{kc} - L_{kc}) \, h_f \right) + o_k, \quad
   L_{kc} = d_c + l_{kc}, \quad H_{kc} = d_c + s_c + u_{kc}

with :math:`d_c` = ``coarse_ps[c]``, :math:`s_c` = ``fine_span_ps[c]``, :math:`l_{kc}` =
``low_offset_ps[k][c]``, :math:`u_{kc}` = ``high_offset_ps[k][c]``, :math:`h_f` = ``fine_shape[f]``,
:math:`g_k` = ``gain[k]`` and :math:`o_k` = ``offset_ps[k]``, and a falling edge by :math:`d_k` plus
``fall_ps[k]``. Tap k lies :math:`D_k = \sum_{j<k} d_j` after ck0, and the line end is :math:`D_4`. The codes
are captured on the update strobe, in input cycle ``update_cycle`` after clk_logic rises, and apply from the
next launched edge.

The tap mux routes one input to start and one to stop, each with its path delay:

====  ============  ======  ======
sel   mode          start   stop
====  ============  ======  ======
0     lock          ck0b    t4
1     lock swapped  t4      ck0b
2-5   segment 1-4   t(k)    t(k+1)
6     gap           t3      ck0b
7     zero          ck0b    ck0b
====  ============  ======  ======

ck0b rises at :math:`T/2` plus ``duty_ps`` and ``ck0b_skew_ps``. The enable generator is armed at the previous
fall of start plus ``arm_ps``, and the first stop edge delayed by toff (no delay with bypass high) after that
counts, whichever input cycle launched it. With start rising at :math:`t_s` and the delayed stop at
:math:`t_p`, the sign is :math:`t_p + t_{arb} < t_s`, and the enable runs from :math:`\min(t_s, t_p)` to
:math:`\max(t_s, t_p) + \tau`, but never past the fall of start plus ``cap_ps``. Near lock its width is
:math:`t_{off} + \tau + \Delta t`.

The ring advances by :math:`(w - t_{dead}) / t_{step}` steps for an enable of width w and keeps the fraction.
At ``sample_ps`` after the enable ends, the readout presents the state of the integer phase as the state
latches code it, the count of whole ring periods since the last reset, and the count held when the phase last
lay in states 18 to 38.

The divider counts ck0 rising edges from reset. clk_logic is high in cycles 0 and 1, and the measured edges are
launched in cycle ``measure_cycle``.

Assertions
----------

The monotonic-code assertion checks the fitted line at load, every code against its neighbours in each
segment, and again at every code capture against the codes held before it (a code that rose must not shorten
its segment, and one that fell must not lengthen it). The capped-enable assertion fails any enable longer than
half a period. Each failure prints a line starting ``assertion:`` and adds one to ``assertion_failures``.

Fits
----

The blocks are fitted at the corner through the cells and models that signoff hands the bench. The line fit
is a shorter deck that ``scripts/model.py`` writes at run time. It takes the clock stand-in and the tap loads
(spine, lane inputs and mux gates) from the line bench's deck, applies each code setting through upd with the
line bench's timing, and runs coarse 0 to 2 at 600 MHz, 3 and 4 at 400 MHz and 5 to 7 at 200 MHz, each change of
period bridged by the next coarse code. Every segment is timed on its own rising edge in each state. Codes change
0.45 ns into a state, and upd is high from 0.5 to 2.5 cycles in states of three cycles, from 0.3 to 1.7 cycles in
states of two, and from 0.84 to 1.8 cycles in the two-cycle states at 200 MHz.

=================  ==============================================================================================
states             what they give
=================  ==============================================================================================
coarse 0 to 7,     ``coarse_ps`` (a quarter of the line) and each segment's departure from the mean segment
fine 0             (``low_offset_ps``)
coarse 0, 2, 4     ``fine_span_ps`` and ``high_offset_ps``; the other coarse codes take each segment's span on
and 7, fine 15     the straight line between their timed neighbours
coarse 2, four     ``fine_shape``: segment 1 takes fine codes 1 to 4, segment 2 codes 5 to 8, segment 3 codes
mixed states       9 to 12 and segment 4 codes 13 and 14, each scaled between its own delays at fine 0 and 15
coarse 2, fine 0   ``fall_ps``, the fall delay less the rise delay of each segment, averaged over the two
and 15             states, which are timed on both edges
=================  ==============================================================================================

Coarse 2 at fine 15 is held for two cycles before it is timed. Timed straight after the mixed states at slow,
segments 2 to 4 came out 4 to 10 ps shorter than the line bench gives them, while segment 4, whose code had not
changed, had read 9 ps longer on the edge before. With the hold they agree with the line bench within 3 ps.

The enable fit (``benches/enable_fit.sp``) drives the real tap mux from 50 ohm sources with 40 ps edges and
loads the enable generator with the real ring and readout. It makes one enable every two cycles at 500 MHz:
a flush, the zero mode, the zero mode with bypass, lock and lock swapped at zero difference, and segment 2 with
a stop that never rises. The zero mode gives toff plus the tail, bypass the tail alone, and the lock modes their
path offsets against the zero mode. The last enable ends at the cap, and the ring runs long enough in it to time
its step from the tap edges. The ring's dead time is the enable width less the counted states, taken at the
middle of the count's step and averaged over the four counted enables.

Model bench
-----------

The ``model`` bench fits the blocks, writes the plant file, compiles ``rtl/`` with the plant and
``model/model_bench.sv`` (``-I model`` for the include below), and cold-starts the logic at every frequency from 400 to 600 MHz in 5 MHz steps. Each
run ends 32 updates after lock or at 20 us. model.lock_time_us is the worst time from reset to lock. A frequency
that does not lock, or whose search or trim fails, has not locked through search and trim and reads 20 us, so
the row fails. model.assertion_failures is the sum over the sweep. Each failed frequency is printed on its own
line and counted in model.failed_frequencies, and model.trim_failed_frequencies counts those whose trim failed.

``model/dll_ctrl_port.svh`` holds the control logic instance (``control_logic``), its outputs and its register
port for the benches that close the loop around it. It is included in the bench module's body after clk_logic,
rst and the four readout signals are declared, and it provides:

========================  ==========================================================================================
item                      use
========================  ==========================================================================================
``REG_*``                 register addresses (status, control, calibration, background, presets, trim, set-point,
                          passes) and ``CONTROL_DEFAULT``
``queue_start_writes()``  queues the writes of a start from plusargs (track, orientation, trim, background, cal,
                          interval, coarse, acc): calibration and background first, then control, then the presets
``write_queued()``        writes the queue on successive falling edges of clk_logic and empties it
``write_register()``      one write
``read_register()``       one read, the data taken one edge after the address
========================  ==========================================================================================

``model_bench.sv`` and the logic bench write their starts through it, so a settling run can be repeated on the
model with the plusargs of the co-simulation wrapper.
``model.step_response`` runs the model from the settling run's start with ``+trace`` and holds 128 updates
after lock. With the trace the plant prints the line error of every input cycle (``cycle TIME ERROR``), and the
bench prints every reading that the logic consumes in the co-simulation wrapper's form, so the loop bench takes
the model's records apart with the same code as the settling run's. The record starts one update after the first
in which the loop filter acts (sequencer state FINE or TRACK), when every segment holds the preset codes.

``model.settling_time_constant`` fits the time constant of either record on its approach. The record is first cut
to start at the last sample of the plateau at the preset codes. Its settled value is the mean of its last quarter,
and the approach runs until the error first comes within one fine LSB of that value. The fine LSB is the line's
step for one segment code at the run's coarse code, from the line fit. The time constant is the inverse slope of
a least-squares line through the log of the distance from the settled value over the approach, weighted by the
squared distance, so that the last samples, where one code step is as large as the distance, count least. A
loop that dithers by a code after lock is therefore compared. A record is refused if the two halves of its
settled stretch differ by more than one fine LSB, if its approach is shorter than eight samples, or if the
distance does not shrink over it.

Results
-------

The figures below come from one ``model`` bench run at each corner (``signoff sim``, commit d89c31f with the
circuits as they stood at 06:00 UTC on 2026-12-21, after the ring was resized), with the fits made on schematics
at that corner. CPU minutes are those of one thread, on a machine loaded with about 12 runs on 8 cores.

==========================================  =============  =============  =============
figure                                      typ            slow           fast
==========================================  =============  =============  =============
TDC step (ps)                               17.82          24.45          12.97
toff (ps)                                   181.7          260.2          128.3
tail (ps)                                   144.9          199.7          100.1
cap past the fall of start (ps)             257.8          352.0          149.0
ring dead time (ps)                         10.1           15.5           3.1
lock and lock swapped path offsets (ps)     2.4, 0.2       -0.9, -0.8     9.1, 9.0
mean segment at coarse 0, fine 0 (ps)       113.8          162.7          82.4
mean coarse step (ps)                       46.7           76.3           30.0
fine LSB at coarse 2 (ps)                   5.58           7.67           3.68
fine LSB at coarse 2 (steps)                0.31           0.31           0.28
segment 1 less the mean, coarse 2 (ps)      3.5, -1.8      5.8, -2.6      1.5, -1.2
fall less rise, segments 1 to 4 (ps)        4.0 to 4.5     -5.8 to -3.4   -2.1 to -1.3
frequencies whose trim failed (of 41)       0              0              0
model.lock_time_us                          7.16           6.86           9.12
frequency of the worst start (MHz)          405            445            405
model.assertion_failures                    0              0              0
line fit CPU minutes                        2.34           1.88           2.83
enable fit CPU minutes                      1.54           1.53           1.56
model CPU minutes (41 runs)                 0.34           0.49           0.33
bench CPU minutes                           4.21           3.90           4.72
==========================================  =============  =============  =============

The segment departures are given at fine 0 and fine 15. The bench stays over its budget of 3 CPU minutes a
corner. The line fit takes 1.9 to 2.8 minutes for 19 code states of two or three cycles each through the four
segments and the spine, against 3.6 to 5.4 minutes for the line bench's 46 states, and the enable fit is
unchanged. At fast the worst start spends 49 updates searching upward through all eight coarse codes and 388 in
trim, where segment 1 needed four LSBs and each pass moved it about three quarters of the way, because a pass
moves each segment against its deviation from the mean of the four, itself included.

Earlier runs of this bench (verification run of commit 94155b0, before the ring change) gave lock times of 6.37 us
at typ and 6.21 us at slow, and at fast trim failed at 410 and 450 MHz, which is described in the dll_ctrl notes.
The model bench was then 5.8 to 7.5 CPU minutes a corner, of which the line bench took 3.6 to 5.4.

Runs of the bench through ``signoff sim`` on commit 4738e35, with the circuits as they stood at 11:40 UTC on
2026-12-21 (the drawn ring's step is 23.5 ps at typ, and the segment has its faster latch), gave these figures,
with the fits made on schematics at each corner.

==========================================  =============  =============  =============
figure                                      typ            slow           fast
==========================================  =============  =============  =============
TDC step (ps)                               23.51          32.29          16.71
toff (ps)                                   189.6          266.6          139.6
tail (ps)                                   137.4          193.0          98.1
cap past the fall of start (ps)             251.8          346.6          146.9
ring dead time (ps)                         15.4           30.6           6.7
lock and lock swapped path offsets (ps)     0.94, 0.04     1.30, 2.38     0.93, 0.11
model.lock_time_us                          7.66           7.06           8.05
frequency of the worst start (MHz)          415            405            405
frequencies whose trim failed (of 41)       0              0              0
model.assertion_failures                    0              0              0
line fit CPU minutes                        1.55           1.65           2.08
enable fit CPU minutes                      1.48           1.39           1.48
model CPU minutes (41 runs)                 0.41           0.35           0.38
bench CPU minutes                           3.44           3.39           3.94
==========================================  =============  =============  =============

On commit 624e28d, before the faster latch, the bench gave 7.66, 7.13 and 7.90 us and took 4.24, 3.93 and 4.84
CPU minutes at typ, slow and fast on a busier machine.

The bench is still over its budget of 3 CPU minutes, and the two fits take 3.0 to 3.6 of it. The line fit's time
goes into the edges through the four segments, not into the quiet parts of its cycles: with a largest time step of
100 ps instead of 40 ps the fit at fast took 159.6 CPU seconds against 160.4 (run by hand on the deck of the fast
run of commit 624e28d), and its delays moved by 0.2 ps on average and 1.9 ps at most. The spine, whose five
splitters load the taps, holds 70 of the deck's roughly 430 devices, so a load that keeps only their input stages
would save about a sixth of the fit. A looser truncation error tolerance (trtol 20 against the default of 7) halved
the fit's CPU time (81.2 against 160.4 CPU seconds on the same deck), but every delay came out later, by 1.1 ps on
average and 4.1 ps at most, beyond the 3 ps within which the fit agrees with the line bench, so it was not kept. The
enable fit (``benches/enable_fit.sp``) would have to shrink as well to bring the bench within its budget.

The planted fault ``segment_fine_bits_swapped`` (the latches of fine bits 1 and 2 take each other's inputs) was run
through the bench on a patched copy at typ with the model's own line fit. Segment 1's codes 3 and 4 and segment
3's codes 11 and 12 then fall in the mixed states, and model.assertion_failures read 2624 (typ, schematic).

Design notes
------------

After the segment latch was made faster (commit 67e7bdb), the line fit at slow, which still changed codes 0.1 ns
into a state, let segment 2 take each code of the fine sweep a state early. Its fine shape read 0.472 at code 7
and 0.954 at code 8, the model counted 6443 assertion failures, and no frequency locked through search and trim
(``signoff sim`` at slow, commit a782221, build/sim-logic5-7). The fit now changes codes and opens upd as the
line bench does, and the fine shape at slow rises from 0.069 to 0.926 over codes 1 to 14 in steps of 0.05 to
0.09.

Icarus 13 miscompiles a ``case`` on a string variable (a width mismatch at run time for every label), so the
parameter names are matched by an ``if`` chain. ``$isunknown`` returned 1 for known vectors and held every code
at reset, so the code capture tests the reduction xor against x instead. Associative arrays of strings have no
``exists`` method there, so the required figures are flagged one by one.

The free-running ring fit (``benches/ring_fit.sp``) took 1.45 CPU minutes at typ for 14 ns. The model bench
times the ring inside the capped enable of its own enable fit instead, which also sees the ring as the enable
drives it. With four cycles a measurement the enable fit took 2.2 CPU minutes for 48 ns at typ. Two cycles a
measurement and a largest time step of 25 ps bring it to about 1.6 CPU minutes on a busy machine. Against a
largest step of 10 ps (3.7 CPU minutes in the same conditions) the figures moved by 0.15 ps in the step,
0.4 ps in toff, 2.7 ps in the tail and 1.6 ps in the lock path offsets.

The plant first captured new codes in input cycle 2, so the edge launched in cycle 3 was the first to carry them
and the measured edge of cycle 2 saw them only one update later. The divider opens upd at the first ck0 edge
after clk_logic rises, and a segment takes the code while upd and its output are high, so in the settling run
the edge of cycle 2 already carries the new codes. The model's loop therefore ran one update behind the
transistor loop, which shortened its settling time constant by 5 % at fast and 13 % at slow (loop notes,
settling time and model agreement). The plant now captures in cycle 1.
The results above predate the change. With it the model bench at typ (signoff sim, commit 667b1ea, schematic
fits) gave model.lock_time_us 7.56 at 400 MHz, no assertion failure and no failed frequency, in 2.4 CPU minutes.
The slow and fast corners have not been rerun.
