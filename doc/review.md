# Juxel: the project's review table

One row per finding of "Juxel: design review of the plan" (the table of findings DR-1 to DR-14):
the test or run that shows its fix, and its state. "open" means the part it guards is not built
yet; such rows stay open, and the part's items stand in signoff/pending.

| DR | finding, in short | shown by | state |
|---|---|---|---|
| 1 | the routed block must place jx_cntslice_1 as row cells; dont_touch / dont_use | block/ holds jx_dfdiceff_1, jx_dicelat_1 and jx_setfilt_1 as instantiated row cells, kept from synthesis and repair by DONT_USE_CELLS and dont_touch.tcl; `make block` runs in CI and signoff's routed check passes DRC and LVS on it; jx_cntslice_1 is not built | open: brief:block, juxel:routed:jx_cntslice_1 |
| 2 | a loop-changed size must reach the CDL; nothing read back from layout | tests/test_sizing.py: a changed sizing.yaml gives the changed .param in the generated sizing.param, the resolved CDL and the generated GDS's device width, with no layout in the folder; test_committed_param_is_current holds the committed cells/jx_setfilt_1/sizing.param to start.yaml; signoff lvs of jx_setfilt_1 reads the sizes through the CDL's .include | closed for jx_setfilt_1 (CI run on main) |
| 3 | the specify block must be written from lib/juxel_tt.lib | juxel.views.verilog writes cells/CELL/CELL.v's specify block from lib/juxel_tt.lib (path delays at the middle grid point, $setuphold from the scalar constraints); `make cells` writes build/verilog/CELL.v and [[rebuilt]] holds the committed file equal to it; signoff liberty's "specify" item (each delay and limit within its table's range) passed for both cells ("Liberty, Verilog models and datasheets", "Runs"); tests/test_views.py (numbers within the tables, ports against Liberty's pins, iverilog compiles) | closed for jx_setfilt_1 and jx_dicelat_1 |
| 4 | Qcrit is not 1/2 C V; the injection source is checked on a bare capacitor | tests/test_crosscheck.py test_qcrit_cv (bare 10 fF, 30 fC, both polarities, dV = Q/C within 5 %); the bisection alone on a stub (tests/test_inject.py); bench dicelat prints 1/2 C V beside Qcrit as text only ("jx_dicelat_1: DICE latch with preset and clear") | closed for jx_dicelat_1 |
| 5 | injections at every net, both states, dual-output filters in storage cells | bench dicelat: every net of jx_dicelat_1 but VDD, VSS and the input pins, both states, every charge, D opposite the stored bit, the latch opaque; a 1000 fC hit that leaves its net short of VDD/2 fails the run (tests/test_inject.py); spec:dicelat_seu at tt, ss, ff; fault dice_broken_interlock caught. Dual-output filters come with the DF-DICE cells ; bench dfdiceff on jx_dfdiceff_1 (dual-output filters on CLK, D, SET_B, RESET_B): every net but the supplies and the input pins, the filter nets included, both states, both clock phases, D opposite, 0 flips in 1700 hits at tt, ss, ff ("jx_dfdiceff_1: DF-DICE flip-flop") | closed for jx_dicelat_1 and jx_dfdiceff_1; open for the other DF-DICE cells (juxel:spec:dfdicelat_seu*) |
| 6 | a user's spec writes only under build/runs/RUN/ with its own configuration | `juxel loop` writes a non-default spec's run under build/runs/RUN/ (tests/test_loop.py); the generated signoff configuration is not written yet | open (configuration part): brief:loop |
| 7 | typed results, no NaN winner, choice from the project's ledger | no optimiser yet | open: brief:loop, brief:fault:loop_accepts_infeasible |
| 8 | cache key of sizing, spec fields, sources and tool versions | no cache yet | open: brief:loop |
| 9 | the chain's L solved per candidate; at most five free widths; pass-factor pre-check | start sizing only; the 1-D L search and the pre-check are not built | open: brief:loop |
| 10 | two tiers of evaluation (screen, confirmation) | not built | open: brief:loop |
| 11 | lean Liberty tables; CI cannot rebuild Liberty with kit-sized grids | juxel.characterise: 3 x 3 tables, scalar setup and hold by seeded bisection, jobs of one transient a pin and load walking the logic model, later loads and slews from the lightest load's slowest side state and reference states ("Liberty, Verilog models and datasheets", "Jobs"); CI's stage lib runs `make lib` on the netlists of `signoff extract` and [[rebuilt]] holds lib/ to it (LR-5 below) | closed for jx_setfilt_1, jx_dicelat_1 and jx_dfdiceff_1; the 3 core-minute budget per flip-flop corner is unmet (LR-5 below) |
| 12 | jx_counter8 has no Liberty; bench "counter" stands in | signoff/juxel.toml [[cell]] jx_counter8 (bench, reason) | open: the cell is not built |
| 13 | each fault rebuilds one cell, narrow item | signoff/juxel.toml [[fault]] filter_short_chain, filter_bypass, template_nwell_shift (each rebuilds jx_setfilt_1 only), dice_broken_interlock, dice_nodes_too_close (each rebuilds jx_dicelat_1 only), liberty_edges_swapped (rebuilds jx_setfilt_1, then a pytest command characterising it at tt alone and comparing with a second simulation), ff_clock_filter_bypassed (rebuilds jx_dfdiceff_1 only; caught by spec:dfdiceff_set_midphase, whose bench dfdiceff_mid runs four pulses a corner) | closed for the seven faults built (signoff faults, CI run on main) |
| 14 | .ci/run within 100 min on two cores, stage times printed | .ci/run prints each stage's wall time and core-minutes; the runs below | closed for what is built; to be run again as cells are added |

## Later changes of the plan, not yet reviewed (design review, "Later changes, not yet reviewed")

| change | shown by | state |
|---|---|---|
| L1: spacing rule for sensitive DICE pairs, 2.0 um between drain diffusions, measured from the GDS | juxel/hardening.py; tests/test_hardening.py (1.995 um fails, 2.000 and 2.005 um pass; both pair orders; missing, truncated and foreign lvsdb, unknown net, an lvsdb not of the GDS all fail; the setfilt build measured against a hand figure); signoff bench hardening with row dicelat_pair_spacing; fault dice_nodes_too_close (X2/X4 at 0.21 um) caught; jx_dfdiceff_1's four pairs (master and slave) by bench hardening_ff, row dfdiceff_pair_spacing (least 5.150 um at 0220b45) | closed for jx_dicelat_1 and jx_dfdiceff_1 |
| L2: faults dice_nodes_too_close and loop_worst_corner_min | dice_nodes_too_close: above. loop_worst_corner_min needs the loop's worst-corner aggregation, which is not built | open: brief:fault:loop_worst_corner_min |
| L3: grown row builder (every middle-band track the widths allow, Metal2 on levels clear of the pin landings) | tests/test_route.py (tracks just inside and past the 0.22 um clearance, routing checked on the drawn geometry, determinism, an unroutable cell raises, pins on the grid with the Metal2 keep-out, M1.d of a lone gate contact, split-gate Gat.b, kit DRC of jx_dicelat_1); jx_setfilt_1 unchanged: its layout digest equals the committed fixture (tests/cases/jx_setfilt_1.layout.sha256). Metal2 and Metal3 inside the template's upper_metal band, six levels each, Metal3 a shared negotiated layer (jx_dfdiceff_1, whose nets do not fit Metal1 and Metal2): tests/test_template.py (a shape just inside and 1 nm past each band edge on Metal2 to Metal5, both edges past in both orders, a subcell's shape, a missing or garbled upper_metal entry fails, every generated GDS); tests/test_route.py (levels just inside and past the band, 12 nets across a strap column route and 13 raise, 7 route with some on Metal3, one Metal3 level shared by nets apart, conflicts across a series diffusion, stacked Via2 with its Metal2 run for Mn.d, the widened lone gate contact, jx_dfdiceff_1 joined with the rules and the band kept); tests/test_floorplan.py; signoff drc, lvs, lef, pex, abutment of jx_dicelat_1 and jx_dfdiceff_1 at 0220b45 | closed |
| L4: "> upper" for a rejection width at the end of its search | tests/test_bench.py (stub benches: always rejected gives "> upper", never a number; one polarity clipped in both orders; main()'s output holds no width figure for a clipped polarity); held-out spec set.width_ps = 400 on the extracted filter: "width_pos > 1200 ps" at tt and ss, 850.8 ps measured at ff | closed |

## Review of the later changes (LR-1 to LR-9)

| LR | finding, in short | shown by | state |
|---|---|---|---|
| 1 | the slow corner's pass sat at the top of the rejection search, where a clipped "> upper" scored as met; jx_dfdiceff_1's filter rejects a negative pulse of more than 2400 ps at ss | juxel.benches.setfilt searches each polarity's width between 0 and 2 x the pass pulse (setfilt.Search, whose first step is the pass pulse); a polarity that no pulse got past is "> U", never a figure, and makes pass_ok 0; width_ps is the lesser polarity, width_max_ps the greater; juxel.loop's setfilt_pass is unmet whenever a polarity is "> U". tests/test_bench.py: stubs at exactly the upper end, just past and just under it (test_width_at_or_above_upper_is_none, test_width_just_under_upper_is_measured, test_measure_just_below_and_at_upper), pass on the greater and reject on the lesser in both polarity orders (test_measure_pass_on_the_greater, test_measure_reject_on_the_lesser, test_measure_one_polarity_clipped), a clipped polarity beside pass_ok 1 and garbled or missing figures (test_verdict_clipped_polarity_fails_the_pass, test_verdict_garbled_raises). Bench dfdiceff part filters: the same searches on every output of jx_dfdiceff_1's four filters, both polarities (tests/test_filters.py on a fake batch: test_pass_at_and_under_the_upper_end, test_reject_on_the_lesser, test_pass_on_the_greater, test_garbled_level_fails; live at tt: test_live_clock_filter_rejects_and_passes_at_tt); measured on Magic's netlist at tt, ss, ff ("jx_dfdiceff_1: DF-DICE flip-flop", "Input filters on Magic's netlist"): every output rejects 800 ps, and at ss none passes 2400 ps, four strict xfails (test_live_filter_passes_2400_ps_at_ss) | open: jx_dfdiceff_1's filters at ss, whose fix goes into the slice's filters; the loop's pre-check with the 1.05 and 1.10 factors and its L search (brief:loop) |
| 5 | the specification asks CI to characterise every cell on the netlist that `signoff extract` writes; `make lib` took 201 core-minutes on klayout-pex's netlist, outside CI | `make lib` runs `signoff extract` and juxel.characterise on its netlists into build/lib/; signoff/juxel.toml has no `extracted` key, so every check simulates that netlist; CI's stage lib runs `make lib` and [[rebuilt]] holds lib/ to it (1 % or 0.5 ps); two runs of one source gave byte-equal files ("Liberty, Verilog models and datasheets", "Runs"). CI at 5c6d364 on 8 cores: lib 142 s, 17.8 core-min; signoff rebuilt 9 of 9, and every logic, liberty and arcs item of the three built cells passed at tt, ss and ff; on 2 cores at 4e0a44e, lib 532 s, the same verdicts (DR-14 below) | closed for the three built cells; 3 core-minutes a flip-flop corner is unmet (5.6 to 5.9, "Liberty, Verilog models and datasheets") |

Other LR rows come with the parts they guard (the slice, the column, the loop): LR-2, LR-3, LR-4
and LR-6 to LR-9 are not built here.

## DR-14: .ci/run on eight and on two cores

Runs: clean clones of main beside shared/, `HOME=$(mktemp -d) CI=true bash .ci/run`, on this
8-core machine, and held to two cores with `taskset -c 0,1`. Core-minutes are the user and
system time of each stage's children (bash's times).

| stage | 8 cores, 5c6d364, 10:12 UTC | 2 cores, 4e0a44e, 10:36 UTC |
|---|---|---|
| tools | 0 s | 0 s |
| setup (uv venv with an empty HOME, so a cold uv cache) | 13 s, 0.2 core-min | 12 s, 0.2 core-min |
| test (890 tests, with `make cells`) | 235 s, 4.1 core-min | 230 s, 3.9 core-min |
| cells (with the Verilog models) | 76 s, 1.3 core-min | 73 s, 1.2 core-min |
| lib (`make lib`: signoff extract and juxel.characterise) | 142 s, 17.8 core-min | 532 s, 17.7 core-min |
| signoff | 674 s, 42.9 core-min | 1354 s, 41.0 core-min |
| whole run | 1140 s (19.0 min), exit 0, SIGNOFF OPEN | 2201 s (36.7 min), exit 0, SIGNOFF OPEN |

Budgets of this issue: the lib stage 10 min or less on 8 cores and 25 on 2, the whole run 45 min
or less on 8 and 60 on 2; all four are met. On both runs signoff's lock, rebuilt (9 of 9) and
faults (7 of 7) passed, and every drc, lvs, pex, lef, original, logic, liberty and arcs item of
jx_setfilt_1, jx_dicelat_1 and jx_dfdiceff_1 passed; what stayed open is on signoff/pending.

Earlier records: jx_setfilt_1 only, 200 s wall; with jx_dicelat_1, 913 s (at "doc/dicelat.md:
the kit runs' target"); with jx_setfilt_1 and jx_dicelat_1's Liberty, 1068 s on two cores (at
67c433b); jx_dfdiceff_1's run of 2026-12-23 on 8 cores, 1482 s, without a lib stage and with its
two-core time not measured.
