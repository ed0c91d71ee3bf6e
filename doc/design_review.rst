Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand.
A second reading of the plan added cases 10 to 15. Each row gives the failing case, its severity, the fix, and
the test or run that covers it. Where the part is not built yet, the row says so, and the case stands on the
pending list (signoff/pending).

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
     - 4 integer and 6 fraction bits; a zero reading adds its sign as 1/32 of a code.
     - Icarus unit tests of the loop filter with constant readings of +1 and -1 step and sign-only readings
       (the code must move); loop bench static_error at typ. Other corners are listed as pending.
   * - 2
     - The search kept the first late coarse code, so the fine range could not reach lock and bands of input
       frequency never locked.
     - serious
     - Keep the better of the last two codes; fine range at least 1.5 coarse cells at every corner.
     - Line bench coarse_overlap at every corner. The search and the model sweep are not built yet.
   * - 3
     - With the fine codes at mid-scale the line was already late at coarse 0 (slow, 600 MHz), or still early
       at coarse 7 (fast, 400 MHz), and searching on finds one and a half cycles.
     - serious
     - Hand over to fine lock at the end code; search-failed only when a fine code then rails.
     - Not built yet (search, model sweep and the cannot-calibrate logic case).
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
     - Not built yet (trim, spacing bench).
   * - 6
     - A ripple count and a latched state that disagree near a counted edge give a reading a whole ring period
       out.
     - serious
     - Two counters clocked 21 states apart; the decode uses the one whose edge lies far from the state.
     - Decode unit tests at every state next to a counted edge; TDC bench stepping across a counted edge in
       2 ps steps.
   * - 7
     - A trim reading is a whole segment, so loss-of-lock tripped during trim and start-up looped.
     - serious
     - Lock detection on lock-mode readings only, held during search and trim.
     - Unit test: readings outside lock mode raise no loss flag. Trim itself is not built yet.
   * - 8
     - A segment code sum could wrap from 15 to 0 and the loop ran away.
     - serious
     - Clamped integrator, saturated segment sums, end-of-range test on every segment code.
     - Unit tests with trim offsets at both code ends and the integrator at both clamps. The model's
       monotonic-code assertion is not built yet.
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
       at least 326 ps at fast.
     - Project rows trim_room_low (slow) and trim_room_high (fast) on the line bench. The mismatched 600 MHz
       case of the logic bench is not built yet.
   * - 11
     - Codes retimed on the segment's input edge switch while that edge is still inside the segment, so a
       capacitor or tap can switch under a moving edge.
     - serious
     - The retiming flip-flops of each segment are clocked from its own output, after the edge has left.
     - Segment circuit: its code latches open on a pulse made from its own output rising edge. The transistor
       check of every output edge across a code step is not built yet.
   * - 12
     - Multi-bit codes reach the segment flip-flops with no capture window that is safe at every corner and
       frequency, so a step from 0111 to 1000 can be taken as 1111 or 0000 for one cycle.
     - serious
     - An update strobe from div4, so that segments capture once per logic cycle, two input cycles after the
       codes change.
     - Still open and listed: the strobe needs a segment port that the plan does not have yet.
   * - 13
     - The gap set-point is ignored below half a TDC step, which covers the whole expected detector offset.
     - serious
     - Correct the line from the difference of gap-mode and segment-4 readings after trim.
     - Not built yet (trim).
   * - 14
     - The spacing deck hands true segment delays to trim, so tap_mux mismatch that trim copies into the phases
       is never seen.
     - serious
     - Put tap_mux, loaded by enable_gen, in the spacing deck under the same mismatch draw, and budget its
       mismatch.
     - Not built yet (spacing bench).
   * - 15
     - Static error was defined with a sign but limited only from above, so a line end 40 ps early passed.
     - serious
     - Report static_error_ps and count_error_steps as magnitudes.
     - Unit tests of the loop bench's measurement with an early and a late line end.
