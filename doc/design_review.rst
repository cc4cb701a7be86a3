Juxel: cases of the second review of the plan
=============================================

Cases found by reading the plan and the specification (the second review, filed as an issue). For
each: whether it held for the plan, what was run, and where its rule and its case now stand. A case
whose part is not built yet has its rule written into the bench or cell description below, a spec
row of the project's own in signoff/juxel.toml, and an open item in signoff/pending (the locked
rows ``juxel:spec:ROW*`` cover the new rows, which share their prefixes).

1. CLK and GATE SET pulses near the edge cannot see a missing clock filter
---------------------------------------------------------------------------
Held for the plan, by reasoning: with D equal at the early and the real capture, a clock pulse at
any of the nine offsets writes the same value, so a flip-flop without its CLK filter passes
``dfdiceff_set``. Not simulated: jx_dfdiceff_1 is not built.

Rule for the bench (dfdiceff, dfdicelat, and cntslice through CLK): besides the nine offsets,
800 ps pulses on CLK (GATE) of both polarities in the middle of each clock phase, with D held
opposite to the stored value; Q is judged before the next intended capture.
Row: ``dfdiceff_set_midphase`` and ``dfdicelat_set_midphase`` (max 0 flips). State: not built yet.

2. An 800 ps SET on CI widens along the carry chain
----------------------------------------------------
Held for the plan, by reasoning: unequal rise and fall delays of the carry gates widen one pulse
polarity by their summed difference, and the single-slice row ``cntslice_set`` never sees it.
Not simulated: the carry gate and the counter are not built.

Rule: the CI SET test runs through counter.depth extracted slices with the lower bits at one,
judging the top bit; the measured widening is added to the filter's target width in the loop's
1-D L search (today the target is set.width_ps x 1.05 with no widening term).
Row: ``cntslice_set_chain`` (max 0 flips, on jx_counter8). State: not built yet.

3. SEU benches may hold D equal to the stored bit
--------------------------------------------------
Held for the plan, by reasoning: the plan fixes the stored state and the opaque phase but not D, so
a hit on a clock net shared by both DICE halves rewrites the same value and counts no flip.
Not simulated: no DICE cell is built.

Rule for every clocked ``*_seu`` bench: during each injection the input of the opaque latch is
opposite to its stored value; the toggle slice runs with CI = 1.
Row: ``cntslice_seu_ci1`` (max 0 flips); the rule also binds ``dicelat_seu``, ``dfdiceff_seu``,
``diceff_seu``, ``dfdicelat_seu`` and ``hitlat_seu`` when their benches are written. State: not
built yet.

4. Energy from an ideal clock source integrates to about zero
-------------------------------------------------------------
Held, and simulated (run: `ngspice -b benches/review/case4_ideal_clock.sp`, ngspice 45, 2026-12-22): an ideal
1.2 V pulse source, 25 ns period, driving 10 fF, over four whole cycles: the integral of v x i is
0.058 fJ, while VDD times the positive charge it delivers is 57.6 fJ, that is 4 x C V^2 (14.4 fJ a
cycle). Counting the ideal source's v x i leaves the clock pin load out.

Rule for the energy bench and the energy model: the clock is charged at VDD times the positive
charge the source delivers each cycle (or CLK is driven from a real buffer whose supply energy is
counted), for the Juxel counter and the kit reference alike.
Row: ``counter_energy_ratio_clk`` (max 3.0, stretch like the locked row). State: not built yet.

5. counter_count never runs the full carry ripple within one period
--------------------------------------------------------------------
Held for the plan, by reasoning: five counts from zero ripple through at most two carry gates, and
the carry settles while preset is held, so the ...1110 to ...1111 to wrap sequence at full ripple is
never timed. Not simulated: the counter is not built.

Rule: with all bits at one and CI low, CI rises one worst-case clock-to-Q after a clock edge; every
bit must wrap at the next edge, at the spec's rate and depth, at every corner.
Row: ``counter_count_ripple`` (min 1). State: not built yet.
