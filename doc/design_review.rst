Juxel: the design-review table
==============================

One row per finding of "Juxel: design review of the plan". That is DR-1 to DR-14 of the first
round (after the id, the reviewer's hunt: O ordinary operation, L limits, errors and mode changes,
B budgets), LR-1 to LR-9 of the later changes and TR-1 to TR-6 of the topology option. L1 to L4 are
the later changes that the LR rows cover, and cases 1 to 5 come from the second review (filed as an
issue). The last two rows are issues 28 and 29, filed by a session.

- LR and TR severities are the review's. The review gave DR rows, L rows and cases none.
- We mark a DR row or a case serious only where its own failing case is a check failing on the
  plan as written, a wrong design or figure passing as right, or a stated limit passed. Elsewhere
  the severity is "not given".
- An open state names the ``signoff/pending`` row or the part of the plan that holds what is open.
- "CI runs" are the two runs of ``.ci/run`` in row DR-14.
- Every test named below was found in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 7 27 7 23 23 13

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - state
   * - DR-1 (O)
     - The routed block placed jx_counter8 as one macro, so signoff's routed check finds no
       jx_cntslice_1. remove_buffers deletes every jx_setfilt_1 (Y follows A), the resizer may
       swap jx_dlystage_1 for a kit inverter, and the macro's rails had no grid.
     - serious
     - The block places counter.depth jx_cntslice_1 as row cells in flipped rows and holds an
       instance of every row cell. Juxel instances get set_dont_touch and Juxel cells
       set_dont_use before floorplan. jx_counter8 is signed off on its own.
     - ``make block`` in CI. block/ instantiates jx_dfdiceff_1, jx_dicelat_1 and jx_setfilt_1 as
       row cells under DONT_USE_CELLS, with dont_touch on jx_setfilt_1 alone (block/dont_touch.tcl:
       on the flip-flops it stops CTS from connecting CLK). Signoff's routed check passes the
       kit's DRC and LVS on it (recorded at 554c242).
     - open: jx_cntslice_1 is not built (``brief:block``, ``juxel:routed:jx_cntslice_1``)
   * - DR-2 (O)
     - The loop moves a DICE NMOS from 0.42 to 0.50 um while the committed CDL still says 0.42,
       so lvs fails on every chosen sizing.
     - serious
     - The CDL is source with named size parameters. It includes cells/CELL/CELL_sizing.param, which
       is written from the sizing YAML, never from layout. Each candidate gets its own in its run
       folder.
     - tests/test_sizing.py: test_loop_size_reaches_cdl_without_layout, test_layout_follows_sizing,
       test_committed_param_is_current (all on jx_setfilt_1). Signoff lvs reads the sizes through
       each CDL's .include (CI runs).
     - closed for the three built cells
   * - DR-3 (O)
     - The loop shortens the D path and the setup table moves below a typed $setuphold limit, so
       signoff's liberty check fails the committed Verilog.
     - serious
     - The specify block is written from lib/juxel_tt.lib, and [[rebuilt]] holds it.
     - juxel.views.verilog. [[rebuilt]] holds cells/\*/\*.v to build/verilog/. tests/test_views.py:
       test_every_number_within_its_table, test_ff_every_number_within_its_table,
       test_ff_ports_differ_from_liberty, test_cli_writes_and_iverilog_compiles. Signoff
       liberty's "specify" item (CI runs).
     - closed for the three built cells
   * - DR-4 (O)
     - The planned check "Qcrit of a plain inverter node against C x V" fails on a correct bench.
       A kit inverter pair holds at 50 fC and flips at 60 fC while 1/2 C V is about 2 fC, because
       the restoring current fights a 200 ps pulse.
     - serious
     - The injection source is checked on a bare capacitor (dV = Q/C within 5 %, right sign) and
       the bisection is tested alone. 1/2 C V is printed beside Qcrit as a comparison only.
     - tests/test_crosscheck.py test_qcrit_cv (bare 10 fF, 30 fC, both polarities).
       tests/test_inject.py: test_qcrit_within_one_step and the other test_qcrit stubs. Bench
       dicelat prints 1/2 C V beside Qcrit.
     - closed for jx_dicelat_1
   * - DR-5 (L)
     - Injections only at storage nodes miss the real weakness. One hit on the SET_B filter's
       restoring inverter presets both DICE halves (the cell flips). One on the clock filter
       output pulses both clock phases.
     - serious
     - ``*_seu`` rows inject at every net but the supplies, in both states, with each latch in its
       opaque phase. A run whose net did not move past VDD/2 fails. Storage cells get
       dual-output filters, each output driving one half of the DICE.
     - Benches dicelat and dfdiceff hit every net but the supplies and the input pins, in both
       states (dfdiceff also its filter nets, in both clock phases). tests/test_inject.py
       test_unmoved_at_largest_charge_fails, tests/test_dfdiceff.py test_outcome_moved_at_half_vdd.
       Fault dice_broken_interlock is caught by spec:dicelat_seu.
     - closed for jx_dicelat_1 and jx_dfdiceff_1. Open for the other storage cells
       (``juxel:spec:cntslice_seu*``, ``diceff_seu*``, ``dfdicelat_seu*``, ``hitlat_seu*``)
   * - DR-6 (L)
     - A user's spec (400 ps, 220.8 um pitch, an sf corner) writes over the committed views and is
       judged by the locked rows, so it can never pass.
     - serious
     - Only the default spec writes committed paths. Any other spec writes build/runs/RUN/ with a
       signoff configuration generated from that spec, and a result is chosen only on its PASS.
     - tests/test_loop.py: test_user_spec_works_in_runs, test_default_spec_works_in_build
     - open: the generated signoff configuration (``brief:loop``)
   * - DR-7 (L)
     - scipy returns a NaN candidate as result.x, and a missing "flips =" line parsed as 0 wins.
       DRC after the choice only reports.
     - serious
     - Results are typed (measured, infeasible, failed). A failure scores a finite large penalty
       and is never feasible. The choice comes from the project's ledger, walked best-first
       through signoff drc,lvs. If nothing is feasible the run exits 1 and writes nothing.
     - The start sizing's evaluation fails a missing or garbled figure (tests/test_loop.py:
       test_dicelat_missing_figure_exits_1, test_dicelat_undecided_or_garbled_exits_1). There is
       no optimiser yet.
     - open: ``brief:loop``, ``brief:fault:loop_accepts_infeasible``
   * - DR-8 (L)
     - A layout fix, a bench fix or a new clock.rate_mhz hits the sizing-keyed cache and reports
       the old figures.
     - serious
     - The cache key covers the sizing, the family, every spec field read, a hash of juxel/ and
       benches/, and the kit and tool versions. Failures are never cached, and a test shows that
       each part of the key causes a miss.
     - no cache yet
     - open: ``brief:loop``
   * - DR-9 (L, O)
     - 48 evaluations are one population. The filter is feasible only in an L window of about
       +-6 %, so the run ends on the start or exits 1. A pass_factor of 2.0 is accepted but can
       never be met.
     - serious
     - The start sizing is x0. The chain's L is solved per candidate by a 1-D search at the fastest
       corner (set.width_ps x 1.05), with at most five free widths a family. A pre-check of the
       spread stops an unmeetable pass_factor.
     - start sizing only
     - open: ``brief:loop``
   * - DR-10 (B, O)
     - About 540 simulations a slice candidate (about 22 core-min), so the default loop takes
       about 37 core-h.
     - not given
     - Two tiers: a screen for every candidate (about 75 s) and a full confirmation for the start
       and the best two. Budgets are given in core-seconds.
     - not built
     - open: ``brief:loop``
   * - DR-11 (B)
     - Kit-sized grids take about 1,500 runs a flip-flop corner, 18 core-h in all, so CI cannot
       rebuild Liberty.
     - not given
     - Lean tables (3 x 3, scalar constraints), neighbour-seeded bisections and ``make lib``
       within 60 core-min. Signoff's arcs check simulates the Liberty again, and CI characterises
       one small cell at one corner as a test.
     - juxel.characterise (Liberty, Verilog models and datasheets, "Jobs").
       tests/test_characterise.py: test_setfilt_tt_tables_shape,
       test_setfilt_tt_second_simulation. ``make lib`` in CI (LR-5).
     - closed for the three built cells. 3 core-min a flip-flop corner is unmet (LR-5)
   * - DR-12 (B)
     - As a logic-checked cell, jx_counter8 takes 17 to 23 min a corner, at signoff's 30 min
       session limit.
     - not given
     - jx_counter8 has no Liberty. Bench "counter", with a reason, stands in for logic and arcs.
     - signoff/juxel.toml [[cell]] jx_counter8
     - open: the cell is not built (``juxel:*:*jx_counter8*``, ``brief:counter8-tiled``)
   * - DR-13 (B)
     - liberty_edges_swapped rebuilds every Liberty inside the fault copy and passes the 60 min
       build limit.
     - serious
     - Each fault names a narrow item and rebuilds one cell at one corner. The Liberty and loop
       faults run as pytest commands.
     - Seven [[fault]] entries in signoff/juxel.toml each rebuild one cell. liberty_edges_swapped
       runs tests/test_characterise.py -k second_simulation. tests/test_faults.py:
       test_the_listed_faults_exist, test_patch_applies_exactly. Faults 7 of 7 (CI runs).
     - closed for the seven faults written. Open: ``brief:fault:loop_accepts_infeasible``,
       ``counter_carry_from_qn``, ``lef_pin_moved``, ``loop_worst_corner_min``
   * - DR-14 (B, O)
     - The CI budget was set for 8 cores. The work is 370 to 490 core-min, 3 to 4 h on 2 cores,
       past CI's 120 min.
     - serious
     - ``.ci/run`` takes 100 min or less on 2 cores and prints stage times. SET_B and RESET_B are
       pulsed low only, and injection windows are short.
     - CI runs, ``HOME=$(mktemp -d) CI=true bash .ci/run`` on clean clones of main, 2026-12-23:
       8 cores at 5c6d364 (1140 s) and 2 cores (``taskset -c 0,1``) at 4e0a44e (2201 s). Both
       exit 0 with SIGNOFF OPEN. Stages on 8 / 2 cores: setup 13 / 12 s, test (890 tests)
       235 / 230 s, cells 76 / 73 s, lib 142 / 532 s (17.8 / 17.7 core-min), signoff
       674 / 1354 s (42.9 / 41.0 core-min). The lib budgets (10 min on 8 cores, 25 on 2) and the
       whole-run budgets (45 and 60 min) are met.
     - closed for what is built. To be run again as cells are added
   * - L1
     - Spacing rule for sensitive DICE pairs: 2.0 um between drain diffusions, from the GDS
     - not given
     - juxel.hardening, bench hardening, rows dicelat_pair_spacing and dfdiceff_pair_spacing
     - tests/test_hardening.py: test_distance_either_side_of_rule (1.995, 2.000, 2.005 um),
       test_check_picks_failing_pair_in_either_order, test_missing_garbled_and_unknown,
       test_lvsdb_not_of_this_gds_fails, test_setfilt_measured_against_hand. Fault
       dice_nodes_too_close is caught.
     - closed for jx_dicelat_1 and jx_dfdiceff_1
   * - L2
     - Faults dice_nodes_too_close and loop_worst_corner_min
     - not given
     - both written as faults
     - dice_nodes_too_close: L1. loop_worst_corner_min needs the loop's worst-corner aggregation.
     - open: ``brief:fault:loop_worst_corner_min``
   * - L3
     - Grown row builder: every middle-band track, Metal2 and Metal3 inside the upper_metal band
     - not given
     - juxel.layout builder and router
     - tests/test_route.py (test_crossing_past_the_level_count_raises_naming_a_net,
       test_dicelat_kit_drc_clean, test_setfilt_layout_digest_unchanged against
       tests/cases/jx_setfilt_1.layout.sha256, test_dfdiceff_joins_every_net_and_keeps_the_rules).
       tests/test_template.py test_upper_metal_band_edges, tests/test_floorplan.py. Signoff drc,
       lvs, pex, lef, abutment (CI runs).
     - closed
   * - L4
     - A user spec with a 400 ps SET printed the clipped upper end, 1198.8 ps, as a width.
     - not given
     - A width at the end of its search is "> upper", never a number.
     - tests/test_bench.py: test_measure_always_rejected_is_above_upper,
       test_measure_one_polarity_clipped, test_main_prints_no_figure_for_clipped_width
     - closed
   * - LR-1
     - The slow corner's pass sat at the top of the rejection search, and a clipped "> upper"
       scored as met. jx_dfdiceff_1's filter rejects a negative pulse of more than 2400 ps at ss.
     - serious
     - The search runs up to 2 x the pass width, and "> upper" fails the pass. Reject is judged on
       the lesser polarity and pass on the greater. The pre-check measures the filter itself.
     - tests/test_bench.py: test_width_at_or_above_upper_is_none,
       test_width_just_under_upper_is_measured, test_measure_just_below_and_at_upper,
       test_measure_pass_on_the_greater, test_measure_reject_on_the_lesser,
       test_verdict_clipped_polarity_fails_the_pass, test_verdict_garbled_raises.
       tests/test_filters.py: test_pass_at_and_under_the_upper_end, test_reject_on_the_lesser,
       test_pass_on_the_greater, test_garbled_level_fails,
       test_live_clock_filter_rejects_and_passes_at_tt. Four strict xfails in
       test_live_filter_passes_2400_ps_at_ss ("jx_dfdiceff_1: DF-DICE flip-flop", "Input filters
       on Magic's netlist").
     - open: jx_dfdiceff_1's filters pass no 2400 ps pulse at ss, with the fix in the slice's
       filters (``juxel:spec:dfdiceff_filter_pass*``). The pre-check and the L search are open
       in ``brief:loop``
   * - LR-2
     - The two outputs of one dual-output filter are a pair whose joint hit writes the cell, and
       with shared diffusion they would sit about 0.64 um apart.
     - serious
     - Every half-1 / half-2 twin that can write the cell is a sensitive pair. The CDL names each
       device's half, and dense rows keep the halves on separate islands.
     - juxel.hardening measures only jx_dfdiceff_1's four DICE pairs (XM1/XM3, XM2/XM4, XS1/XS3,
       XS2/XS4)
     - open: the twin pairs of jx_dfdiceff_1 are unchecked. No pending row names them.
   * - LR-3
     - An 800 ps SET on CI of slice 0 passes seven and2 gates and an xor. A skew above about 6 ps
       a stage lets one polarity through, and a one-slice row cannot see it.
     - serious
     - A carry SET bench on the column (row cntslice_set_chain, case 2)
     - not built
     - open: ``juxel:spec:cntslice_set*``
   * - LR-4
     - The loop budget is 132 core-min a family, about 530 core-min for four. A user spec also
       needs Liberty of the chosen cells.
     - serious
     - The default loop tunes the slice family only, and the screen's cost is measured on the
       first slice. A user spec's run has its own budget.
     - not built
     - open: ``brief:loop``
   * - LR-5
     - The specification asks CI to characterise every cell on the netlist of ``signoff
       extract``, while the plan characterised the klayout-pex netlist outside CI.
     - serious
     - ``make lib`` on signoff's extraction in every CI run, with lib/ held by [[rebuilt]]. There
       is no ``extracted`` key.
     - ``make lib`` (Liberty, Verilog models and datasheets, "Runs": two runs byte-equal). CI
       runs: rebuilt 9 of 9, and every logic, liberty and arcs item of the three built cells
       passed at tt, ss and ff.
     - closed for the three built cells. 3 core-min a flip-flop corner is unmet (same note,
       "Runs")
   * - LR-6
     - The column's wrap test has no ripple, because every D is 0 after SET_B with CI = 1.
     - minor
     - CI held at 0 through the preset and the first edge, then raised one clock-to-Q after an edge
     - not built (with case 5)
     - open: ``juxel:spec:counter_count*``
   * - LR-7
     - 110.4 x 3.78 um = 417.312 um2 exceeds the 417.3 um2 budget.
     - minor
     - none: the area row binds, so the widest slice is 229 sites (109.92 um). The locked numbers
       stay.
     - rows slice_width and slice_area
     - open until the slice is drawn (``juxel:spec:slice_area*``, ``slice_width*``)
   * - LR-8
     - The energy cross-check against 16 counts cannot catch a factor of 2 in the toggle term.
     - minor
     - The clock term (CI = 0) and the toggle term (CI = 1 difference) are each compared with the
       model.
     - not built
     - open: ``juxel:spec:counter_energy_ratio*``, ``brief:crosscheck:energy_model``
   * - LR-9
     - "Activ under the node's contacts" is ill-defined on merged diffusion.
     - minor
     - Source/drain regions split at the gates, from the LVS device extraction
     - juxel.hardening takes nsd_fet and psd_fet from the lvsdb. tests/test_hardening.py
       test_setfilt_measured_against_hand (a pair on one island, cut by gates, against a hand
       figure).
     - closed
   * - TR-1
     - With its filters gone, the slice is no longer the brief's cell 4, and an 800 ps low pulse
       on SET_B presets both halves.
     - serious
     - jx_cntslice_1 stays whole. Sharing lives only in a second array cell with its own SET rows
       and a chain-bypass fault.
     - not built
     - open: no pending row. The plan puts the option after the first release ("Juxel:
       architecture", section 4).
   * - TR-2
     - Half pins (CLK1, CLK2) cannot carry a truthful Liberty arc.
     - serious
     - The inner slices are not library cells, and the array has no Liberty.
     - not built
     - open: as TR-1
   * - TR-3
     - An objective from the slice's own figures misses the shared filter and its lines (about
       514 against 344 fJ at tt).
     - serious
     - Evaluate the extracted array, with the shared filters' widths among the variables.
     - not built
     - open: as TR-1
   * - TR-4
     - "Near twice the kit counter" rests on the schematic split. Scaled to the extracted figure
       it is about 3.2 x.
     - minor
     - The figure is claimed only once the array is extracted.
     - not built
     - open: as TR-1
   * - TR-5
     - The base row of three dual filters adds 12.5 % at depth 8, which a per-slice area row
       misses.
     - minor
     - Area per bit, with the base row spread over the depth
     - not built
     - open: as TR-1
   * - TR-6
     - A hit on a shared line dips Q of every enabled slice, and the carry chain staggers the
       dips into a glitch (about 1.7 ns at depth 16, ss).
     - minor
     - A bench that hits each shared line at the worst phase with every bit at 1
     - not built
     - open: as TR-1
   * - case 1
     - CLK (GATE) SET pulses near the edge cannot see a missing clock filter, because D is equal
       at the early and the real capture.
     - serious
     - 800 ps CLK (GATE) pulses of both polarities in mid-phase, with D opposite the stored value.
       Rows dfdiceff_set_midphase and dfdicelat_set_midphase.
     - Bench dfdiceff_mid, row dfdiceff_set_midphase, fault ff_clock_filter_bypassed caught (CI
       runs). tests/test_dfdiceff.py test_mid_phase_catches_a_bypassed_clock_filter.
     - closed for jx_dfdiceff_1. Open: ``juxel:spec:dfdicelat_set*`` and the slice through CLK
       (``juxel:spec:cntslice_set*``)
   * - case 2
     - An 800 ps SET on CI widens along the carry chain, and the single-slice row cntslice_set
       never sees it.
     - serious
     - CI SET through counter.depth extracted slices, lower bits at one, with the top bit judged.
       The widening is added to the L search's target. Row cntslice_set_chain.
     - not built (with LR-3)
     - open: ``juxel:spec:cntslice_set*``
   * - case 3
     - SEU benches may hold D equal to the stored bit, so a hit on a shared clock net rewrites
       the same value.
     - serious
     - In every clocked ``*_seu`` bench, D is opposite the stored value during each injection.
       The toggle slice runs with CI = 1 (row cntslice_seu_ci1).
     - Benches dicelat and dfdiceff hold D opposite. tests/test_dfdiceff.py test_deck_contract
       (D back at 0 with Q = 1 stored). No test was found that holds bench dicelat's D level.
     - closed for dicelat_seu and dfdiceff_seu. Open: ``juxel:spec:cntslice_seu*``,
       ``diceff_seu*``, ``dfdicelat_seu*``, ``hitlat_seu*``
   * - case 4
     - Energy from an ideal clock source integrates to about zero, which leaves the clock pin
       load out.
     - serious
     - The clock is charged at VDD x the positive charge its source delivers, for Juxel and for
       the kit reference. Row counter_energy_ratio_clk.
     - ``ngspice -b benches/review/case4_ideal_clock.sp`` (ngspice 45, at fa12923, 2026-12-24):
       10 fF over four 25 ns cycles at 1.2 V. v x i gives 0.0576 fJ, and VDD x 48.0 fC of
       positive charge gives 57.6 fJ (4 C V^2). Bench dfdiceff counts CLK this way
       (tests/test_dfdiceff.py test_clean_figures_count_the_clock_source).
     - open: the counter's row (``juxel:spec:counter_energy_ratio*``)
   * - case 5
     - counter_count never runs the full carry ripple within one period. Five counts from zero
       ripple through at most two carry gates.
     - serious
     - With all bits at one and CI low, CI rises one worst clock-to-Q after an edge, and every bit
       must wrap at the next edge at every corner. Row counter_count_ripple.
     - not built (with LR-6)
     - open: ``juxel:spec:counter_count*``
   * - issue 28
     - jx_setfilt_1 held a 2400 ps pulse at ss at the Liberty's max_capacitance of Y or
       max_transition of A.
     - serious
     - An input buffer and a keeper gated from X's own inverter.
     - Row setfilt_pass_limits, faults filter_keeper_from_output and filter_input_unbuffered.
     - closed
   * - issue 29
     - The CDLs shared global size names and one include file name, so a netlist holding several
       cells gave them one cell's sizes.
     - minor
     - Sizes and their file carry the cell's name.
     - tests/test_cdl_scope.py
     - closed
