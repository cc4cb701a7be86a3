# Juxel: the project's review table

One row per finding of "Juxel: design review of the plan" (the table of findings DR-1 to DR-14):
the test or run that shows its fix, and its state. "open" means the part it guards is not built
yet; such rows stay open, and the part's items stand in signoff/pending.

| DR | finding, in short | shown by | state |
|---|---|---|---|
| 1 | the routed block must place jx_cntslice_1 as row cells; dont_touch / dont_use | block/ (not built) | open: brief:block, juxel:routed:* |
| 2 | a loop-changed size must reach the CDL; nothing read back from layout | tests/test_sizing.py: a changed sizing.yaml gives the changed .param in the generated sizing.param, the resolved CDL and the generated GDS's device width, with no layout in the folder; test_committed_param_is_current holds the committed cells/jx_setfilt_1/sizing.param to start.yaml; signoff lvs of jx_setfilt_1 reads the sizes through the CDL's .include | closed for jx_setfilt_1 (CI run on main) |
| 3 | the specify block must be written from lib/juxel_tt.lib | juxel.views.verilog writes cells/CELL/CELL.v's specify block from lib/juxel_tt.lib (path delays at the middle grid point, $setuphold from the scalar constraints); `make cells` writes build/verilog/CELL.v and [[rebuilt]] holds the committed file equal to it; signoff liberty's "specify" item (each delay and limit within its table's range) passed for both cells (docs/liberty.md, Runs); tests/test_views.py (numbers within the tables, ports against Liberty's pins, iverilog compiles) | closed for jx_setfilt_1 and jx_dicelat_1 |
| 4 | Qcrit is not 1/2 C V; the injection source is checked on a bare capacitor | tests/test_crosscheck.py test_qcrit_cv (bare 10 fF, 30 fC, both polarities, dV = Q/C within 5 %); the bisection alone on a stub (tests/test_inject.py); bench dicelat prints 1/2 C V beside Qcrit as text only (docs/dicelat.md) | closed for jx_dicelat_1 |
| 5 | injections at every net, both states, dual-output filters in storage cells | bench dicelat: every net of jx_dicelat_1 but VDD, VSS and the input pins, both states, every charge, D opposite the stored bit, the latch opaque; a 1000 fC hit that leaves its net short of VDD/2 fails the run (tests/test_inject.py); spec:dicelat_seu at tt, ss, ff; fault dice_broken_interlock caught. Dual-output filters come with the DF-DICE cells ; bench dfdiceff on jx_dfdiceff_1 (dual-output filters on CLK, D, SET_B, RESET_B): every net but the supplies and the input pins, the filter nets included, both states, both clock phases, D opposite, 0 flips in 1700 hits at tt, ss, ff (docs/dfdiceff.md) | closed for jx_dicelat_1 and jx_dfdiceff_1; open for the other DF-DICE cells (juxel:spec:dfdicelat_seu*) |
| 6 | a user's spec writes only under build/runs/RUN/ with its own configuration | `juxel loop` writes a non-default spec's run under build/runs/RUN/ (tests/test_loop.py); the generated signoff configuration is not written yet | open (configuration part): brief:loop |
| 7 | typed results, no NaN winner, choice from the project's ledger | no optimiser yet | open: brief:loop, brief:fault:loop_accepts_infeasible |
| 8 | cache key of sizing, spec fields, sources and tool versions | no cache yet | open: brief:loop |
| 9 | the chain's L solved per candidate; at most five free widths; pass-factor pre-check | start sizing only; the 1-D L search and the pre-check are not built | open: brief:loop |
| 10 | two tiers of evaluation (screen, confirmation) | not built | open: brief:loop |
| 11 | lean Liberty tables; CI cannot rebuild Liberty with kit-sized grids | juxel.characterise: 3 x 3 tables, scalar setup and hold by seeded bisection, jobs of one transient a pin and load walking the logic model, later loads and slews from the lightest load's slowest side state and reference states (docs/liberty.md, "Jobs"); CI's stage lib runs `make lib` on the netlists of `signoff extract` and [[rebuilt]] holds lib/ to it (LR-5 below) | closed for jx_setfilt_1, jx_dicelat_1 and jx_dfdiceff_1; the 3 core-minute budget per flip-flop corner is unmet (LR-5 below) |
| 12 | jx_counter8 has no Liberty; bench "counter" stands in | signoff/juxel.toml [[cell]] jx_counter8 (bench, reason) | open: the cell is not built |
| 13 | each fault rebuilds one cell, narrow item | signoff/juxel.toml [[fault]] filter_short_chain, filter_bypass, template_nwell_shift (each rebuilds jx_setfilt_1 only), dice_broken_interlock, dice_nodes_too_close (each rebuilds jx_dicelat_1 only), liberty_edges_swapped (rebuilds jx_setfilt_1, then a pytest command characterising it at tt alone and comparing with a second simulation), ff_clock_filter_bypassed (rebuilds jx_dfdiceff_1 only; caught by spec:dfdiceff_set_midphase, whose bench dfdiceff_mid runs four pulses a corner) | closed for the seven faults built (signoff faults, CI run on main) |
| 14 | .ci/run within 100 min on two cores, stage times printed | .ci/run prints each stage's time; the two-core run below | closed for what is built (17.8 min of 100); to be run again as cells are added |

## Later changes of the plan, not yet reviewed (design review, "Later changes, not yet reviewed")

| change | shown by | state |
|---|---|---|
| L1: spacing rule for sensitive DICE pairs, 2.0 um between drain diffusions, measured from the GDS | juxel/hardening.py; tests/test_hardening.py (1.995 um fails, 2.000 and 2.005 um pass; both pair orders; missing, truncated and foreign lvsdb, unknown net, an lvsdb not of the GDS all fail; the setfilt build measured against a hand figure); signoff bench hardening with row dicelat_pair_spacing; fault dice_nodes_too_close (X2/X4 at 0.21 um) caught; jx_dfdiceff_1's four pairs (master and slave) by bench hardening_ff, row dfdiceff_pair_spacing (least 4.435 um) | closed for jx_dicelat_1 and jx_dfdiceff_1 |
| L2: faults dice_nodes_too_close and loop_worst_corner_min | dice_nodes_too_close: above. loop_worst_corner_min needs the loop's worst-corner aggregation, which is not built | open: brief:fault:loop_worst_corner_min |
| L3: grown row builder (every middle-band track the widths allow, Metal2 on levels clear of the pin landings) | tests/test_route.py (tracks just inside and past the 0.22 um clearance, routing checked on the drawn geometry, determinism, an unroutable cell raises, pins on the grid with the Metal2 keep-out, M1.d of a lone gate contact, split-gate Gat.b, kit DRC of jx_dicelat_1); jx_setfilt_1 unchanged: its layout digest equals the committed fixture (tests/fixtures/jx_setfilt_1.layout.sha256). Metal3 levels reserved per net (jx_dfdiceff_1, whose nets do not fit Metal1 and Metal2): tests/test_route.py (nine nets across a strap column route with one on Metal3, stacked Via2 with its Metal2 run for Mn.d, a stacked Via2 with no room raises, shared or off-grid levels raise, jx_dfdiceff_1 joined with the rules kept); signoff drc, lvs, lef of jx_dfdiceff_1 | closed |
| L4: "> upper" for a rejection width at the end of its search | tests/test_bench.py (stub benches: always rejected gives "> upper", never a number; one polarity clipped in both orders; main()'s output holds no width figure for a clipped polarity); held-out spec set.width_ps = 400 on the extracted filter: "width_pos > 1200 ps" at tt and ss, 850.8 ps measured at ff | closed |

## DR-14: .ci/run on two cores

Run: a clean clone of main at "pyproject: numpy, which juxel.characterise imports" (67c433b),
2026-12-22, beside shared/, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on this 8-core
machine held to two cores: exit 0, SIGNOFF OPEN, 1068 s wall (17.8 min of the 100 min budget).

| stage | time |
|---|---|
| tools | 1 s |
| setup (uv venv with an empty HOME, so a cold uv cache) | 13 s |
| test (597 tests, with `make cells`; the kit DRC of jx_dicelat_1 and the tt characterisation of jx_setfilt_1 inside) | 157 s |
| cells (with the Verilog models) | 34 s |
| signoff (drc 32 s, abutment 44 s, logic 70 s, arcs 102 s, spec 364 s, faults 498 s, in parallel) | 863 s |

Earlier records: jx_setfilt_1 only, 200 s wall; with jx_dicelat_1, 913 s (at "docs/dicelat.md:
the kit runs' target"). This one adds signoff's logic, liberty and arcs on the two cells' Liberty
at three corners, and the fault liberty_edges_swapped (a rebuild of jx_setfilt_1 and one
characterisation at tt).
