Design review
=============

Cases 1 to 30 are the faults that the design review of the plan found, in the plan (cases 1 to 15), in the
first loop as built (cases 16 to 25) and in the revised detector plan (cases 26 to 30), each put in the project's
own words. Cases 31 to 47 and 61 on were found in the runs of the built design. Cases 48 to 60 come from the review
of the landed IP at every corner; those not yet taken up stand in the pending list. Each row
gives the failing case, its severity, the fix, and the test or run that covers it. Where a part is not built or a
row is not met, the row says so, and the item stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With 2 fraction bits in the integrator, count/16 was lost below 4 steps and the sign-only half step
       always, so a loop started 60 to 90 ps from lock never moved.
     - serious
     - An integrator of 4 integer and 8 fraction bits (case 28 replaced the sign-only step).
     - Icarus unit tests of the loop filter with constant readings of +1 and -1 step (the code must move); loop
       bench static_error at every corner.
   * - 2
     - The search kept the first late coarse code, so the fine range could not reach lock and bands of input
       frequency never locked.
     - serious
     - Keep the better of the last two codes; fine range at least 1.5 coarse cells at every corner.
     - Control logic unit tests of the search; line bench coarse_overlap at every corner; model bench cold start
       from 400 to 600 MHz in 5 MHz steps at every corner (model.lock_time_us).
   * - 3
     - With the fine codes at mid-scale the line was already late at coarse 0 (slow, 600 MHz), or still early
       at coarse 7 (fast, 400 MHz), and searching on finds one and a half cycles.
     - serious
     - Hand over to fine lock at the end code; search-failed only when a fine code then rails.
     - Logic bench case with an input outside the line's range (fast figures, 300 MHz: search-failed, no lock);
       the model bench sweep includes 400 and 600 MHz at every corner.
   * - 4
     - Ten input cycles are 2.5 updates, so with the logic's latency no code change landed within ref10.
     - serious
     - A reference cycle is one update; ref10 runs ten updates from a preset error of about 5 steps and judges
       the sign on the integrator.
     - ref10 bench at every corner.
   * - 5
     - Trim equalised the segments but never saw the 135 to 180 degree gap, where lock-path offset and ck0 duty
       error land.
     - serious
     - Gap trim whose difference from the mean segment becomes a lock set-point.
     - Logic bench trim cases; spacing bench at every corner and over six mismatch samples, with the codes and
       set-point from the logic on the model.
   * - 6
     - A ripple count and a latched state that disagree near a counted edge give a reading a whole ring period
       out.
     - serious
     - Two counters clocked 21 states apart; the decode uses the one whose edge lies far from the state.
     - Decode unit tests at every state next to a counted edge; the tdc bench, which fails on any count longer
       than half the counter span.
   * - 7
     - A trim reading is a whole segment, so loss-of-lock tripped during trim and start-up looped.
     - serious
     - Lock detection on lock-mode readings only, held during search and trim.
     - Lock detection unit tests; the logic bench checks that no loss flag rises during trim in every cold
       start.
   * - 8
     - A segment code sum could wrap from 15 to 0 and the loop ran away.
     - serious
     - Clamped integrator, saturated segment sums, end-of-range test on every segment code.
     - Unit tests with trim offsets at both code ends and the integrator at both clamps; logic bench case with
       trim offsets at the code ends; the model's monotonic-code assertion, with the planted fault
       segment_fine_bits_swapped.
   * - 9
     - Budgets summed at typical values exceeded both limits at slow.
     - serious
     - Budgets stated at slow; static error as a mean over 16 updates or more; fraction LSBs to the segments
       furthest below the mean.
     - Static error and spacing rows at slow; the loop bench takes the mean over every update after lock.
   * - 10
     - At slow and 600 MHz lock sits at the lowest fine codes, so a trim offset of -1 on a slow segment lands
       on code 0, which counts as loss of lock, and the search restarts for ever (and at fast, 400 MHz, at the
       top end).
     - serious
     - Trim room at both ends: segment delay at the lowest codes at most 184 ps at slow, at the highest codes
       at least 326 ps at fast. The search settles its coarse code with the fine codes at 7.5, the middle of the
       trim room.
     - Project rows trim_room_low (slow) and trim_room_high (fast) on the line bench; logic bench case at slow,
       600 MHz, with segments mismatched by 2.4%.
   * - 11
     - Codes retimed on the segment's input edge switch while that edge is still inside the segment, so a
       capacitor or tap can switch under a moving edge.
     - serious
     - Each segment takes a new code on a pulse made from its own settled middle node, while the update strobe
       is high.
     - Code-step bench: every segment edge across a fine step from 7 to 8 and a coarse step and back
       (project row code_step_edges).
   * - 12
     - Multi-bit codes reach the segment flip-flops with no capture window that is safe at every corner and
       frequency, so a step from 0111 to 1000 can be taken as 1111 or 0000 for one cycle.
     - serious
     - An update strobe (upd) from div4, high from the first to the third input edge after each logic clock
       edge, so that the codes are settled before any segment captures them.
     - div4 bench checks upd; code-step bench.
   * - 13
     - The gap set-point is ignored below half a TDC step, which covers the whole expected detector offset.
     - serious
     - Correct the line from the difference of gap-mode and segment-4 readings after trim.
     - Logic bench trim cases at adverse ring residues (the correction within 1 ps).
   * - 14
     - The spacing deck hands true segment delays to trim, so tap_mux mismatch that trim copies into the phases
       is never seen.
     - serious
     - Put tap_mux, loaded by enable_gen, in the spacing deck under the same mismatch draw, and budget its
       mismatch.
     - Spacing bench, whose trim readings are taken through the transistor mux and enable generator.
   * - 15
     - Static error was defined with a sign but limited only from above, so a line end 40 ps early passed.
     - serious
     - Report static_error_ps and count_error_steps as magnitudes.
     - Unit tests of the loop bench's measurement with an early and a late line end.
   * - 16
     - The settling run at typ rested 20 to 30 ps late for 56 updates: near zero the mean reading was a relay
       that switched where the sign flipped, so the loop locked to the sign's flip point, and the integer zero
       count and half step could not move it.
     - serious
     - The enable compares start with stop delayed by a fixed toff and runs a tail past the second edge, so in
       lock it is about toff plus the tail wide and its reading is linear through zero; the arbiter decides only
       near dt = -toff.
     - Project row detector_offset at every corner (zero crossing of the mean reading from -40 to +40 ps in 5 ps
       steps through the lock pair of the mux); static_error at every corner, not met yet (listed).
   * - 17
     - The receiver's duty error under mismatch reached 27.8 ps at ck0 (eight samples at typ), and the duty bench,
       driven from 50 ohm sources straight into the spine, never saw it.
     - serious
     - A differential receiver (an AC-coupled pair, a second resistor-loaded pair and cross-coupled converters to
       CMOS), and a spine bench that runs from the input pins through rx and the line at lock codes into the spine
       and lanes.
     - Spine bench (duty, duty_mismatch over ten samples) from the input pins; rx bench. The receiver's ck0 duty
       error under mismatch is still 7.2 ps rms at typ against the plan's 0.6 ps, and duty_mismatch is not met
       (both listed).
   * - 18
     - At slow the rising and falling delays of an inner segment differed by 4.5 ps at lock codes, which the
       line carries into the high time of t3 and the 315 to 360 degree gap, and no trim mode sees.
     - serious
     - Rise and fall delays of each segment within 1 ps at lock codes at every corner.
     - Line bench figure rise_fall_lock_ps at every corner; not met yet (1.6, 5.0 and 7.3 ps at slow, typ and
       fast, listed).
   * - 19
     - With a flat width near zero and lock declared within 2 steps, lock rose at slow with the line still about
       40 ps from its lock point.
     - serious
     - Lock after 16 lock-mode updates within a window of about one step that include at least four sign
       reversals, or 16 updates within 1/16 step, and a running mean within 1/8 step.
     - Logic bench case started 80 ps late at slow figures (the line error when lock rises).
   * - 20
     - The TDC bench drove the ring from ideal edges and mirrored its positive widths, so the enable generator
       and the negative half were never simulated.
     - serious
     - The TDC bench measures the chain as the loop uses it: tap_mux in lock mode, enable_gen, ring and
       readout, decoded by the logic's own decode, from -500 to +500 ps in 10 ps steps with both signs simulated.
     - tdc bench at slow (tdc_step, tdc_inl); the INL is not met yet (listed).
   * - 21
     - Driven by a segment-like inverter, the spine's lane-end skew rose to 15 ps at typ and 19 ps at slow,
       because its pass-gate path did not restore a slow edge.
     - serious
     - A restoring inverter ahead of both splitter paths.
     - Spine bench driven through rx and the transistor line.
   * - 22
     - At slow the line lost edges from coarse 5 with the fine codes high, so delay_max and coarse_overlap gave
       no figure there.
     - serious
     - The segment's switched bank sits on an inner node with a restoring output stage, so every code state
       passes every edge where the search can set it.
     - Line bench at every corner (line_edges, delay_max, coarse_overlap), with its upper codes at 400 MHz and a
       600 MHz bridge state.
   * - 23
     - At fast and -40 C the whole transistor deck had no operating point, so ref10 gave no figure.
     - serious
     - Every held node has a defined start state: the update strobe is high through reset, so every code latch
       takes the reset code, keepers hold the dynamic nodes, and the enable generator's reset clears its flops and
       sign; the decks start from 0 V, as at power-up.
     - ref10 at every corner.
   * - 24
     - The zero-difference count was fitted by the benches and passed into the logic, so the product could not
       run without a simulation beside it.
     - serious
     - The logic calibrates Z (zero mode) and F (zero mode with toff bypassed) itself after reset, with fraction
       bits. No bench passes a figure into the logic.
     - Logic bench case with a zero count one step off; loop and ref10 run the logic's own calibration.
   * - 25
     - The settling deck loaded ck0, ck0b and the taps lighter than the IP, and the whole transistor loop
       settled 31 ps early where the settling run said 29.5 ps late.
     - serious
     - Every deck loads each block with its real next stage: the behavioural segments and spine present the
       transistor blocks' input capacitance; rx buffers ck0 for its real loads and gives ck0b a matching dummy.
     - Project row rx_skew (ck0 against ck0b into the transistor loads) at every corner; loop bench static_error
       against make loop-full at typ (runs/loop_full.md), which has not yet been run from the final tree (listed).
   * - 26
     - Swapping the lock pair every update stops the ring integrating dt, so the loop rests anywhere within about
       a step and, with an integer Z, lock is never declared.
     - serious
     - Track in one orientation; measure the orientation offset in blocks with the codes held (32 lock readings,
       then 32 swapped) and subtract half the difference; repeat the blocks in the background.
     - Logic bench residue sweep: zero width in 1/32-step increments, started 2.9 steps late, 16-update mean
       within 0.1 step.
   * - 27
     - Below dt = -toff the reading needs the zero of the tail alone, F, which no mode measured.
     - serious
     - The enable generator's bypass input, and F calibrated by the logic from 32 zero-mode readings with toff
       bypassed.
     - Control logic unit tests of the F calibration and the fold; make tdc-fold at slow (-300 to -100 ps in
       2 ps steps, recorded in runs/tdc_fold.md).
   * - 28
     - With 6 fraction bits r/16 lost 3 to 7 ps at slow with a fractional Z, the sign-only step added bias, and a
       set-point subtracted before negation cancelled over a swapped pair.
     - serious
     - 8 fraction bits, no sign-only step in lock modes, the set-point subtracted after any negation.
     - Loop filter unit tests (a fractional Z does not drift, integer-Z zero readings do not move the
       integrator); the planted fault logic_setpoint_before_negation, caught by the logic bench.
   * - 29
     - The gap correction from two 16-reading blocks that share a residue was good only to 2/16 step.
     - serious
     - 32 readings in the last trim pass and 64 for the gap correction, modes never interleaved in a block.
     - Logic bench trim cases at adverse ring residues (set-point error below 1 ps).
   * - 30
     - The stop flop was ready only about 460 ps (typ) to 670 ps (slow) after the start fell, so with a delayed
       stop a stop was missed, and at slow, 600 MHz, +600 ps made an enable over the half-period cap.
     - serious
     - The request is latched on the start pin and the stop flop is ready well before the earliest delayed stop;
       an enable at the cap reads as a saturated count of the right sign.
     - tdc bench points at -450 and +600 ps at 600 MHz, slow; enable bench sign range.
   * - 31
     - The behavioural segments of the settling run switched in about 10 ps while the transistor line end rises
       in 46 to 112 ps, and the tap mux is slower for slower edges, so the loop rested 29 ps late at typ and 58 ps
       at slow.
     - serious
     - Each behavioural segment takes the line end's edge time from the line fit at the run's coarse code; every
       loop run takes its lock point apart into receiver, detector, Z and path terms.
     - Loop bench at every corner (static_error, lock split printed); tests of the split.
   * - 32
     - ck0b reaches the mux with a 125 ps edge at slow against the line end's 62 ps, and the start path from
       ck0b is 9 to 17 ps slower in lock mode than in zero mode; the detector offset bench drives equal 40 ps
       edges and sees neither.
     - serious
     - None yet. With equal 62 ps edges a mux deck at slow gives lock against zero mode 0.0 ps, and with these
       edges -23.4 ps. Buffers in front of every mux input left their outputs 23 to 28 ps apart, and a load on
       t4 that matched the edges at slow moved typ and fast 19 to 21 ps early. Listed with static_error in the
       pending list.
     - Lock split of the loop bench; loop notes (static error at slow).
   * - 33
     - At fast, 410 and 450 MHz, segment 1 runs three fine codes short and a trim room of codes 3 to 12 left
       neither neighbouring coarse code room for the offsets.
     - serious
     - Trim room of codes 2 to 13, and one retry at the neighbouring coarse code when an offset has no room.
     - Logic bench short-segment cases at fast; model bench lock_time at every corner.
   * - 34
     - With the ring resized to a 24 ps step at slow the fine LSB is about 0.4 step, against the 0.25 that trim
       assumed, so trim oscillated at 4 of 41 frequencies.
     - serious
     - Trim measures the fine LSB on segment 1 before its passes (register 0x18).
     - Logic bench fine-LSB cases; trim solver and dll_ctrl unit tests.
   * - 35
     - The drawn ring put 3.6 to 4.5 fF of wire on each stage node against the 0.3 fF estimate, and the first
       drawing ran at 0.45 of the schematic's speed (64 ps step at slow).
     - serious
     - Seven towers in folded ring order with equal tap risers, and a ring resized to a 23.6 ps schematic step;
       sub-delay lengths on the kit's 5 nm grid.
     - signoff/ring.toml: DRC, LVS and the ring step at slow on the extracted ring (32.7 ps).
   * - 36
     - The logic's one-cycle path from the readout through decode, block sums and trim solver took about 21 ns at
       slow against 6.667 ns, in about 12,000 cells.
     - serious
     - A register after the decoded reading, block figures written one edge after their block, and a serial
       trim solver.
     - Flow bench (flow_setup_slow, flow_setup_fast); logic bench.
   * - 37
     - At slow and 600 MHz a tap_mux start fall slower than a quarter period lets the enable generator take req in
       the same cycle, and nothing arms (a static mux gave 355 to 502 ps falls).
     - high for any mux change
     - The mux keeps its pull-ups (240 ps fall at slow); listed as mux_power.
     - 600 MHz slots of the tdc bench at slow.
   * - 38
     - The receiver's converters to CMOS and its input pair set the ck0 duty error under mismatch (7.2 ps rms).
     - serious
     - Switched loads steered by ck0 and a toggle, so both ck0 edges come from one rising comparator edge and
       the offsets behind the switches cancel (2.6 ps rms at typ, still over 0.6 ps).
     - Receiver hand deck of ten mismatch samples (receiver notes); rx bench rx_skew.
   * - 39
     - The switched-load receiver's toggle can miss its first input cycle after the operating point (at slow ck0
       first rose at 3.2 ns against 0.63 ns), and the spacing bench, timed from the first cycle, then found no
       enable at slow and no second ck0 rise at fast and in two mismatch samples.
     - serious
     - A start-up node in the receiver, low at DC and charged by the first comparator edge, holds the toggle with
       ck0 low until then, so the operating point has one solution and ck0 rises on the first rising crossing.
     - rx bench row rx_start (missed input cycles) at every corner and the four crossings; spacing bench at every
       corner and over six samples, each with a figure.
   * - 40
     - Lock mode ran the mux on complement select lines and zero mode on true ones, and only the complements were
       driven inside the mux. A discharging stack pulled its switch gates down by about 80 mV, so lock-mode paths
       ran 20 ps slower at slow, and with Z from 8 readings the detector offset at slow was 8.1 ps.
     - serious
     - Both polarities of each select line come from matched inverters inside the mux, and Z is taken from as
       many zero-mode readings as the lock sweep has.
     - Detector offset bench at every corner and at two crossings.
   * - 41
     - At slow a new code could land on a segment as its middle node began to rise, and a cap that had been open
       since power-up then lifted that node, so one edge of the code-step bench moved 7 to 16 ps.
     - serious
     - Faster code latches (1 um keepers, wider pulse pull-ups and fine-bit drivers), which cured ss, -40 C,
       1.14 V. One edge at slow remains; five plate-clearing cures were tried (segment notes). Listed with
       code_step_edges in the pending list.
     - Code-step bench at every corner and at slow_cold.
   * - 42
     - The line fits of the loop, ref10 and model benches changed codes while their strobe was open and the
       measured edge was inside the line. With the faster latch the loop bench's fit at slow lost edges and the
       model bench counted 6443 assertion failures.
     - serious
     - The model's fit takes the line bench's code and strobe timing, and the loop fit's strobe opens after the
       previous state's measured edge has left the line.
     - Model bench and loop bench at slow.
   * - 43
     - The trim solver needed two passes before a short move gave up a coarse code, and its serial solver added
       25 to 45 updates a pass, so lock took 12.3 us at fast and 410 MHz.
     - serious
     - One segment a cycle through registered stages, a retry at the neighbouring coarse code after one pass when
       a move is cut more than an LSB short, and moves of up to three LSBs sent to the last pass.
     - Model bench lock_time at every corner; logic bench; trim solver unit tests.
   * - 44
     - Hold repair placed six delay cells on the readout input paths, whose minimum delay counts from the clock
       port ahead of six levels of clock tree, and took the setup slack at slow to -0.032 ns.
     - high
     - A setup repair margin of 0.3 ns in the flow.
     - Flow bench (flow_setup_slow, flow_hold_fast).
   * - 45
     - After trim the 315 to 360 degree interval is short in two of six mismatch samples (28.7 and 31.8 ps),
       because the segments fall 4.6 to 9.7 ps later than they rise; in a spacing run at slow the 135 to 180
       degree interval was short too, because the line end rested late against ck0b and the gap mode's stop
       path read longer than the zero mode's.
     - serious
     - None yet; listed with spacing_mismatch and rise_fall in the pending list.
     - Spacing bench at every corner and over six samples.
   * - 46
     - The whole transistor loop at typ rested 8.7 to 9.3 ps late from 500 ns on, but its lock flag never rose
       within 1500 ns, while the loop bench with its behavioural TDC declares lock. The drawn ring's held
       readings scatter by about 0.65 step rms, and the lock rule asks for 16 updates within one step.
     - serious
     - None yet; the logic's readings were not recorded in that run, so the cause is not traced. Listed as
       loop_full in the pending list.
     - make loop-full (whole-loop record).
   * - 47
     - The model comparison refuses a record whose settled stretch drifts by 5% of its start, and a settled
       loop dithers by about a fine code: at typ the settling run's line end moved from about 10 to about 16 ps
       late 75 ns after lock, and at slow the model's own record dithered between two fine codes 10 ps apart.
       The bench then prints an error, and the whole run, its lock and static error included, counts as failed
       at typ and slow.
     - serious
     - A hold of 300 ns after lock passed typ but not slow. The fit on the approach of case 52 replaced the
       drift check, and the hold is back to 16 updates.
     - Loop bench at every corner.
   * - 52
     - Slow: the loop bench locked 28 ps late and then voided its own run, because the model's record dithered by a
       fine code after lock and the drift check on the last quarter of the record refused it, so lock_corners,
       static_error and model_agreement printed nothing there.
     - serious
     - Lock and static error stand on the settling run alone, and a failed comparison is printed as a note, so
       that only model_agreement goes without a figure. The time constant is fitted on the approach, from the
       first move until the error first comes within one fine LSB of its settled mean, by one rule for the
       model's record and the settling run's (a least-squares fit of the log of the distance, weighted by its
       square). The settling run holds 16 updates after lock, and the model's run 128.
     - Settling fit tests with dithering records of known time constants and garbled records; loop bench at
       every corner (lock_corners, static_error and model_agreement print at typ, slow and fast).
   * - 53
     - Fast: the model's settling time over the settling run's was 0.784 (116.6 against 148.7 ns), and neither
       record stated its loop gain, so the cause could not be named.
     - serious
     - Both records print the loop gain per update in three factors (integrator move per step of reading, line
       delay per integrator LSB, reading per ps of line error), and the bench names the factor furthest apart.
       The gains agreed within 4 % at fast, so the cause was latency: the model's line took a new code one update
       later than the divider's strobe and the segment latches do, and the plant now captures codes in input
       cycle 1. With 32 calibration readings the ratio is 0.995, 0.900 and 0.958 at typ, slow and fast.
     - model_agreement at every corner, with the gain factors and their ratios printed beside it.
   * - 55
     - One CI run took 279 CPU minutes, which on a machine with two cores runs past CI's 120 minutes. The plan
       held that ref10 spent about 130 of its 252 ns of whole deck on register writes.
     - serious
     - The co-simulation wrapper loads its registers by a backdoor write as reset ends. It saved no simulated
       time, because the first reading reaches the sequencer on the sixth logic edge either way, and ref10's
       stop limit was cut to 236 ns to match. The settling run holds 16 updates after lock in place of 300 ns,
       and the spine and spacing decks skip a Newton attempt that always failed. Cheaper line fits moved delays
       by up to 93 ps and were not kept.
     - runs/cpu.md: user and system time of one whole .ci/run on a clean clone, and each bench's share.
   * - 60
     - The CPU table that first reached 80 minutes for loop and ref10 rested on estimates, and summed wall
       minutes under load overstated the whole run (415 against 279 measured).
     - moderate
     - Every figure is now measured as user and system time. Zero calibration from 8 readings saved 7 CPU
       minutes at typ but left the static error at 11.9 in place of 9.6 ps at typ and 27.7 in place of 27.3 ps at
       slow, so the static error row is not met at every corner with it and the settling run keeps 32 readings.
     - runs/cpu.md; loop notes (calibration readings).
   * - 61
     - Slow: the spacing bench's trim codes are the model's codes one update after its hold, while the loop
       dithers between two fine codes about a point 27.8 ps late, the static error of case 51. Once the model's
       plant captured codes a cycle earlier (case 53), that update caught the later of the two codes (fine 8, 9,
       9, 9 in place of 8, 9, 8, 9), and the spacing rose from 16.6 to 26.5 ps, so the row had been met only in
       one dither state. The same change moved the trim offsets and set-point of samples 2 and 6, whose spacing
       went from 28.7 to 23.1 ps and from 31.8 to 37.4 ps.
     - serious
     - None yet. The spacing at slow follows the static error at slow, which the lock-pair edges of case 51 set.
       Listed with spacing in the pending list.
     - Spacing bench at every corner and over six samples.
   * - 62
     - ff, 1.26 V, 125 C, never simulated: each segment lost 10.5 to 12.4 ps of high time, lane-end duty
       1.768%.
     - serious
     - Stage lengths 0.14, 0.16 and 0.14 um, spine driver pmos 0.18 um: 0.556%.
     - duty_fast_hot row; crossings record.
   * - 63
     - The duty row gave no input frequency; at 600 MHz the lane-end duty at typ exceeds 0.75%.
     - moderate
     - README and datasheet give the duty rows at 500 MHz and state the 600 MHz miss.
     - None: documents only, no 600 MHz run.
