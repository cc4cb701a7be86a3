# Liberty, Verilog models and datasheets

Views of the built cells (jx_setfilt_1, jx_dicelat_1, jx_dfdiceff_1) that timing tools read. We
make them from our own ngspice runs on the netlists that `signoff extract` writes (Magic), the
same netlists every signoff check simulates.

| view | path | made by | in CI |
|---|---|---|---|
| Liberty, one library a corner | lib/juxel_tt.lib, juxel_ss.lib, juxel_ff.lib | `make lib` (juxel.characterise) into build/lib/, `make views` copies it | stage lib runs `make lib`; [[rebuilt]] holds lib/ equal to build/lib/, and signoff's arcs simulates it again |
| Verilog model | cells/CELL/CELL.v | body: source; specify block: juxel.views.verilog from lib/juxel_tt.lib | `make cells` writes build/verilog/CELL.v; [[rebuilt]] holds it equal |
| datasheet | datasheets/CELL.md (committed), build/datasheets/CELL.pdf | juxel.views.datasheet (`make views`), matplotlib's pdf backend | the PDF tests in `make test` |

## Contract of the Liberty files
- Kit units and conventions (those of the kit's sg13g2_stdcell libraries): time 1 ns, capacitance
  1 pF, energy pJ, leakage 1 pW; thresholds 50 % (delay), 20 % / 80 % (slew), slew_derate 1;
  inputs driven as straight ramps (the whole ramp is slew / 0.6); one output load, a capacitor.
- Tables 3 x 3: input slew 0.0186, 0.3294, 1.263 ns by load 0.001, 0.0234, 0.108 pF, all values of
  the kit's own index, so that a kit figure sits beside ours with no interpolation.
  max_capacitance 0.108 pF, max_transition 1.263 ns.
- A delay is that of the slowest side state. At the lightest load every stable state from which
  the related pin's edge makes the output edge is simulated at every input slew. At the two
  heavier loads we simulate only the state that was slowest at the lightest load and the same
  slew, since the side state sets the path inside the cell and the load only the output stage.
  Its output slew stands beside it.
- Arc energy (rise_power, fall_power) is what VDD delivers over the edge's window, less the
  standing current, less C_load x VDD^2 on a rising output. At the lightest load it is the mean
  over the side states. At a heavier load it is the slowest state's energy there plus the
  lightest load's mean less that state's energy at the lightest load.
- Pin energy (an input edge that leaves the output) is written per side state (`when`), by input
  slew (3 x 1). Every `when` is simulated at the first slew. At the other two slews we simulate
  one reference state per pin and edge (the median energy at the first slew) and give every other
  `when` its first-slew energy plus the reference's step. The slew's share is the short-circuit
  current of the gates the pin drives, the same in every side state.
- Pin capacitance: charge of the pin's source over the swing, every edge at 18.6 ps and 1 fF;
  rise_ and fall_capacitance the means of each edge, capacitance theirs.
- Leakage: VDD x the VDD current of each stable state after a 1 us hold (mean of the last 100 ns;
  the long-L devices of the filter settle for about 1 us after an edge: 1.22 nA at 20 ns,
  0.65 nA at 1 us, 0.64 nA at 4 us, against 0.637 nA from a DC operating point, jx_setfilt_1
  before its input buffer, at tt on the klayout-pex netlist); cell_leakage_power the mean of the
  states.
- Setup and hold of the latch: scalar, D against GATE falling, by bisection at 50 ps edges and
  1 fF. A trial works when Q ends within 10 % of the swing of the right rail and, where Q should
  stand, never moves more than 10 % of the swing: the rule of every bench (it was 30 % and 50 %
  until this change, with no reason on record). The figure is the least offset that works.
- The first search of an edge runs both ends of its window (-1.5 to 2.5 ns for the latch), then
  11 steps (about 2 ps). The next searches of that edge start from a neighbour: hold from minus
  the setup, the second stored level from the first. They try +-50 ps around it and take 5
  steps (3.1 ps); where those ends do not bracket, the search falls back to the whole window.
  A search whose ends do not bracket, or whose last bracket is wider than its steps give, fails.
- jx_dicelat_1's arcs follow its function, not only the kit latch's set: D (combinational),
  GATE (rising_edge, non_unate), SET_B falling (preset), RESET_B falling (clear), and the two
  releases: SET_B rising makes Q fall while the latch is transparent with D low (clear type,
  negative_unate), RESET_B rising makes Q rise under SET_B low or while transparent with D high
  (preset type, positive_unate). signoff's liberty check ("complete") asks for every change the
  function allows.
- Not written: recovery and removal of SET_B and RESET_B against GATE, and minimum pulse widths
  (signoff does not ask for them; its arcs check would simulate them if present). jx_setfilt_1 is
  written as a buffer (Y = A): Liberty has no form for its rejection of short pulses; the
  rejection width is in "jx_setfilt_1: SET filter" and the spec rows.
- Every figure is of the typical extraction: Magic's netlist has no res/cap corners (as for
  every bench of the project).
- Hazards: an input edge that should leave the output standing but moves it more than 10 % of
  the swing fails `make lib` at every cell and corner. Each one gets a line "characterise: FAIL:
  CELL CORNER: hazard: PIN rise|fall from STATE (slew I) moves the output X VDD", a last line names
  the greatest, and no Liberty is written. result.json keeps them.
- An ngspice run fails on any abort line even when ngspice exits 0 ("Timestep too small",
  "simulation(s) aborted"), as in every bench.

## Flip-flop jx_dfdiceff_1
Contract of its Liberty group (juxel.characterise kind "ff"):
- Inputs D, CLK, SET_B, RESET_B; output Q; `ff (IQ,IQN)` with next_state D, clocked_on CLK,
  preset !SET_B, clear !RESET_B, clear_preset_var1 L, clear_preset_var2 H (clear wins);
  Q's function IQ; CLK carries `clock : true`.
- Arcs (3 x 3, slowest side state): CLK (rising_edge, non_unate; cell_rise and cell_fall),
  SET_B falling (preset, negative_unate), RESET_B falling (clear, positive_unate), and the release
  RESET_B rising under SET_B low (preset, positive_unate), which the cell makes and Liberty's
  clear_preset_var1 L implies.
- Constraints: setup_rising and hold_rising of D against CLK, scalar, rise_ and fall_constraint,
  searched as for the latch over -2.5 to 2.5 ns (FF_WINDOW; the widest figure on Magic's netlist
  is 1.018 ns, setup of D falling at ss). Each edge is searched from both stored levels with CLK
  low and D at the other level: Q switches at the edge (setup: Q must end at D's new level; hold:
  at its old one) or Q stands. The greater of the two is written; both are kept in result.json
  (constraint_sides). Per edge one job of four searches: setup from the level where Q switches
  over the whole window, the rest seeded.
- What signoff asks of an ff (liberty "complete" and "senses", from its own state machine, in
  which both preset and clear low is left unjudged): CLK rise to Q rise and fall, SET_B fall to Q
  rise, RESET_B fall to Q fall, each with its transition table, and setup and hold of D (the
  next_state pins not in clocked_on) with a rise_ and a fall_constraint; a capacitance on every
  input. Recovery and removal are not asked for, nor minimum pulse widths: neither is written
  (the kit's sg13g2_dfrbp_1 has both). The release arc RESET_B rising has no change in signoff's
  model, so its arcs check lists it as not simulated.
- Verilog: juxel.views.verilog writes `(posedge CLK => (Q : D))`, the preset and clear paths and
  `$setuphold (posedge CLK, posedge|negedge D, ...)` driving delayed_CLK and delayed_D, from
  lib/juxel_tt.lib like the other cells'. The body's function is in "jx_dfdiceff_1: DF-DICE
  flip-flop", "Verilog model".
- Datasheet kit reference: sg13g2_dfrbp_1 (D, CLK, RESET_B, Q; it has no SET_B and no release
  arc, shown as "-").

## Verilog models
The module body of cells/CELL/CELL.v is source. juxel.views.verilog writes the specify block
between its two marker lines from lib/juxel_tt.lib, and nothing else of the file changes.

- The module has no power ports, as the kit's models (VDD and VSS are in the LEF and CDL). Its
  ports must be the Liberty's pins with the same directions, and it must hold `timescale 1ns.
- The BEGIN marker line names the Liberty file.
- A path delay is (rise, fall) in ns at the middle grid point of cell_rise and cell_fall. An arc
  with only one of them uses that value for both. Constraints are taken at the middle grid point
  too. Every number written is a value of its own table, and a delay is never negative.
- The block passes the notifier when the body declares `reg notifier`, and delayed_X (reference,
  then data) for each delayed_X the body declares. Each such net must be a port and be driven by
  some check.
- The arcs come from the Liberty groups alone (timing_type, timing_sense, related_pin, when), not
  from cell names, in the forms of the kit's models:

| Liberty | Verilog |
|---|---|
| combinational, combinational_rise, combinational_fall | `(posedge I => (O : I))` and `(negedge I => (O : I))` |
| rising_edge, falling_edge | `(posedge C => (O : DATA))` or negedge, DATA the data_in or next_state of the latch or ff whose state O's function names, when that is one pin; else `(E C => O)` |
| preset, clear | `(E S => (O : 1'b1))`, `(E R => (O : 1'b0))`, E the edge that asserts it (negedge for a negative_unate preset or a positive_unate clear) |
| when | `if (COND)` before the path |
| setup_E, hold_E on P related R | `$setuphold (E R, posedge P, setup, hold, ...)` from rise_constraint, `(E R, negedge P, ...)` from fall_constraint; either alone `$setup` or `$hold` |
| recovery_E, removal_E | `$recrem (posedge P, E R, recovery, removal, ...)` or negedge P, the same way; either alone `$recovery` or `$removal` |
| min_pulse_width (group, or pin attributes min_pulse_width_high and _low) | `$width (posedge P, high)` from rise_constraint, `(negedge P, low)` from fall_constraint |

- Not written: what the Liberty has no arc for. The kit's latch models also carry `(negedge GATE
  => (Q : D))`, and ifnone where we write the unconditional path, since iverilog refuses ifnone
  on edge-sensitive paths.
- The writer fails, prints one line, exits 1 and writes nothing on: no Liberty file, no cell, a
  module port that the Liberty lacks or the reverse, a direction that differs, missing or
  repeated markers, no `timescale 1ns, a timing_type or form it has no rule for (three_state_*,
  non_seq_*, ...), and a `when` on a check. A Liberty fault names its line.
- `python -m juxel.views.verilog CELL [--lib LIB] [--out OUT] [--src SRC]`.

## Jobs
juxel.characterise splits each cell and corner into jobs, one ngspice process and one thread
each, and runs them side by side on `make lib`'s JOBS workers (default nproc).

| job | one transient or session of | follows |
|---|---|---|
| edges PIN 0 | every toggle of PIN that moves the output, from every side state and at every slew, and every toggle that leaves it at the first slew, at the lightest load | nothing |
| edges PIN 1, edges PIN 2 | the arcs of PIN at every slew from the slowest side state only, at the heavier loads | edges PIN 0 |
| pins PIN | the reference states' toggles of PIN that leave the output, at the other two slews | edges PIN 0 |
| leak | every stable state held 1 us | nothing |
| constraints 1, constraints 0 | the setup and hold searches of D rising, of D falling | nothing |

- A transient starts at the DC operating point of a vector that sets the state (clear or preset
  asserted, or a transparent latch) and walks the logic model: to reach the next toggle it takes
  the shortest path of lead-in edges (50 ps), choosing the nearest toggle first.
- A measured edge owns the time from its ramp to the next edge's ramp: its ramp plus the cell's
  settle time. A lead-in edge is followed by the cell's lead time. Both grow with the load (17,
  27 and 13 ns per pF at tt, ss and ff) and are set per cell and process in
  juxel/characterise.py CELLS (jx_dfdiceff_1: 4.6 ns and 4.0 ns at tt).
- Every window must end with the output within 10 % of the level the model gives and the VDD
  current below 2 uA over its last 0.5 ns (sampled, 50 ps short of the next edge). A window too
  short for a corner stops the run with "the window is too short", never a figure.
- Options: reltol 3e-4, gear, chgtol 1e-16, steps of at most 0.5 ns for the edge runs; 1e-3 for
  the constraint and leakage runs, which only decide levels. Against reltol 1e-4 with 20 ps
  steps on two of jx_dfdiceff_1's runs at tt (CLK at 23.4 fF, SET_B at 1 fF; one-off runs of
  2026-12-23 on Magic's netlist, decks not kept): delays within 0.21 %, slews within 2.8 % or
  1.2 ps, energies within 0.6 % but for two SET_B toggles near the preset hazard of the cell as
  it then was ("jx_dfdiceff_1: DF-DICE flip-flop", "Circuit"). At 1e-3
  the light-load slews were 11 % off (4.6 ps), beyond the 5 % or 2 ps that signoff's arcs allows.
  The trapezoidal method rang in the supply current (+-7 uA), so gear it is.

## Runs
- `make lib` on 8 workers, 2026-12-23 10:03 to 10:05 UTC, on the cells as committed (jx_dfdiceff_1 with
  SXi slave data gates): 18.9 core-minutes, 2.5 min wall, no hazard. These are the committed
  lib/ files.

| cell | tt | ss | ff |
|---|---|---|---|
| jx_setfilt_1 | 1 core-s | 1 core-s | 1 core-s |
| jx_dicelat_1 | 32 core-s | 31 core-s | 32 core-s |
| jx_dfdiceff_1 | 347 core-s | 338 core-s | 352 core-s |

- Budget: 3 core-minutes a flip-flop corner is unmet. jx_dfdiceff_1 takes 5.6 to 5.9. Its
  four edge jobs at the lightest load (walks of 69 to 105 edges) and its two constraint jobs
  (4 searches, 34 trials each) are most of it. The whole stays within the wall budgets: 2.5 min
  on 8 cores (10 min allowed), and CI's two-core figure is in the design-review table, DR-14.
- Two runs of one source give equal files: `make lib` of 09:45 to 09:48 UTC (committed as
  c070b48's lib/) and, at c070b48, `python -m juxel.characterise --jobs 5 --out /tmp/lib2` on
  the same netlists, held to cores 2 to 7, 09:57 to 10:01 UTC: tt, ss and ff byte-equal (cmp).
  The Liberty holds no date or commit; its comment names the corner and the netlists' folder.
- signoff, `signoff run signoff/juxel.toml --only logic,liberty,arcs,rebuilt` on the files of
  09:45 UTC (jx_setfilt_1 at 1.31 um, jx_dfdiceff_1 with SBNi gates): every item of the three
  built cells passed at tt, ss and ff (rebuilt 9 of 9, arcs 207 of 234 with the 27 others open
  for cells not built). CI's run on the committed files: the design-review table, LR-5.
- Earlier, on the klayout-pex netlist with one ngspice session a cell and corner, `make lib`
  took 200.9 core-minutes and 62.1 min wall (2026-12-23 02:45 to 03:47 UTC).

## Tests and cross-checks
- `make test` characterises jx_setfilt_1 at tt on the netlist `signoff extract` writes into a
  temporary folder (tests/test_characterise.py, about 5 s): two 3 x 3 delay and slew tables on
  the kit's index values, each row growing with the load, delays between 1 and 3 ns; the Liberty
  rise and fall delay and slew at the middle grid point against a second simulation
  (juxel.benches.arcpoint, a plain deck with ngspice's meas at reltol 1e-4 and 5 ps steps)
  within 3 %.
- The second simulation is written apart from the characteriser. It holds the side pins at their
  levels from t = 0, so that the DC operating point sets the state, and moves one input at 2 ns
  by a straight ramp of slew / 0.6. The caller states the output edge it expects; nothing is
  derived. The delay is 50 % to 50 % at the output's first crossing in its new direction, the
  slew 20 % to 80 %. An output that does not switch, a failed measure or any ngspice fault fails.
- The walks on the logic models: every target reached from its own state, windows chained, the
  later loads and slews from the slowest side state and the median reference state (each in both
  orders), seeds that stay inside an edge's job.
- The window rules at their limits: an output ending 0.5 % inside and past the 10 % band, a VDD
  current 5 % under and over 2 uA at a window's end, a pin edge whose output dips 1 % inside and
  past the stand band (a hazard only past it).
- The bisection's rule in ngspice itself, on a stub latch whose Q is a source: Q ending 1 %
  inside and past the end band, and dipping 2 % inside and past the stand band, make both ends of
  a search work or fail.
- Missing, garbled or short run files, an output that never crosses its thresholds, a search
  with no result, with no seed line, whose ends do not bracket (both orders) or whose last
  bracket is just past its steps, a missing grid point, capacitance edge, leakage state or
  later-slew pin energy, a heavier load that lacks the slowest side state, a missing or foreign
  netlist all fail; the slowest side state and the greater constraint are taken in both orders.
- Fault liberty_edges_swapped (tests/faults/liberty_edges_swapped.patch, a deliberate test bug):
  the writer files each arc's rise under fall and its fall under rise. signoff plants it in a copy,
  rebuilds jx_setfilt_1 and runs the second-simulation test, which fails (the filter's rise and
  fall delays at the middle point differ by more than 6 %: test_setfilt_rise_fall_apart). On a
  copy, 2026-12-23: "cell_rise 1.653e-09 s, second simulation 1.523e-09 s".
- Cross-check of the flip-flop (tests/test_crosscheck_dfdiceff.py): bench dfdiceff's clock-to-Q
  and clock energy on Magic's netlist at tt (tests/cases/dfdiceff_bench_tt.txt, generated,
  its first lines name the run) against lib/juxel_tt.lib, within 5 % and 15 %, and the CLK
  source's energy against C_CLK x VDD^2 within 10 %.
- Cross-check kit_clk_q (tests/test_crosscheck.py test_kit_clk_q): the kit latch sg13g2_dlhq_1,
  extracted by our flow, in bench dicelat's timing deck at tt with a 96.6 ps GATE edge and 23.4 fF
  on Q: GATE-to-Q 273.6 ps (Q rising) and 275.6 ps (Q falling), Q transitions 104.05 ps and
  80.15 ps, against the kit's own Liberty table at that grid point: 250.9, 251.6, 102.79 and
  78.46 ps (ours / kit 1.090, 1.096, 1.012, 1.022; tolerance 1/1.25 to 1.25 each; run 2026-12-22
  21:28 UTC). A factor of 2 on any figure fails. Exchanged edges are caught by the transitions
  (ratios 0.780 and 1.326 when exchanged), not by the delays, whose rise and fall lie 0.6 ps
  apart in the kit's table.
- test_dfdiceff_preset_while_set_holds_q: SET_B asserted a second time with Q = 1, D = 0, CLK =
  0 must leave Q within 10 % of VDD on Magic's netlist at tt. This characterisation found Q
  falling to 0 V there (hazards at tt, ss and ff, 09:48 UTC); the cell's slave data gates now
  take SXi ("jx_dfdiceff_1: DF-DICE flip-flop", "Circuit"), and the test failed on the earlier
  cell.

## klayout-pex against Magic
We extract every cell twice. klayout-pex 2.5D writes build/pex/CELL.spice for the loop, and Magic,
through `signoff extract`, writes the netlist the Liberty is characterised on.
`python -m juxel.pexcompare [CELL ...]` sets the two side by side, net by net.

- A net's capacitance is the sum of every capacitor with one terminal on that net. The other
  terminal may be ground (node 0), a supply or another net. A capacitor between two signal nets
  counts for both. Device parasitics (AS/AD junctions, gate) are not capacitors in either netlist
  and are left out.
- The total is the sum of every capacitor once. The ratio is klayout-pex over Magic.
- Nets are matched by name with case folded. klayout-pex spells every net as the CDL does (AD, X).
  Magic keeps the ports' spelling and writes internal nets in lower case (ad, x). We found no
  other renaming.
- The comparison fails in one line on a missing file, a netlist without the cell's .subckt or with
  another .subckt, an element other than X, M or C, a C line that does not parse, a net in one
  netlist only, or a net with no capacitor on one side.

Run: `python -m juxel.pexcompare` on the netlists of `make cells` and `make lib`, 2026-12-24,
commit dddf3d0 (jx_setfilt_1 with its input buffer).

| cell | klayout-pex fF | Magic fF | ratio | least net ratio | greatest net ratio |
|---|---|---|---|---|---|
| jx_setfilt_1 | 8.19 | 10.04 | 0.82 | 0.67 (Y) | 1.08 (pm) |
| jx_dicelat_1 | 29.11 | 39.81 | 0.73 | 0.62 (Z) | 1.15 (b1) |
| jx_dfdiceff_1 | 137.95 | 198.48 | 0.70 | 0.56 (ZS2) | 1.19 (cxn2) |

- Every net above 0.1 fF in Magic's netlist has less capacitance in klayout-pex; the ratios
  above 1 are inner nodes of series stacks (pm, b1, cxn2), each under 0.08 fF in Magic's netlist.
- tests/test_pexcompare.py holds each cell's total ratio between 0.55 and 0.95, which a netlist
  whose capacitance halves or doubles leaves.
- So the Liberty moves when the netlist does, and the loop, which ranks candidates on
  klayout-pex, sees a cell about 20 to 30 % lighter than signoff does.

## Reading Liberty
juxel.views.liberty is a small reader of one .lib file for the views and the cross-checks.

- A group has a kind (library, cell, pin, timing, ...), names (its arguments, quotes removed),
  simple attributes (a repeated name keeps the last), complex attributes (argument lists, one a
  statement, in file order), children in file order, and its file and line.
- Comments (/* */ and //) and backslash-newline continuations read as space.
- Look-ups: a cell by name, the pins of a cell (bus and bundle pins too), its timing groups by
  related pin and type, a table by kind (with its template, the predefined scalar too), the
  library's units (ns, pF, pW a unit) and Boolean expressions (function, when, preset, ...) as
  trees.
- A table gives the value at a grid point (no interpolation), the middle grid point (index
  (n - 1) // 2 on each axis), a bilinear look-up inside the grid and its least and greatest
  values. A grid point that is not on the grid fails.
- For exact grid look-ups a table must be written entry by entry: no empty entry between commas,
  one quoted row per index_1 entry of len(index_2) numbers, and the variables the caller names.
- Every fault fails with "FILE:LINE: what": a missing or unreadable file, an unbalanced brace or
  parenthesis, an unterminated string or comment, a statement that is neither an attribute nor a
  group, text after the library group, a template that is not defined, a value count that does
  not match the indices, an unreadable number (nan and inf too) and an index that does not
  increase.
- A group of a kind opened inside one of its own kind (a cell inside a cell) is taken as a
  missing '}' and named at the outer group's line. A string ends on its line unless continued
  with a backslash.
- `python -m juxel.views.liberty LIB [CELL]` prints the cells, or one cell's pins and arcs.

## Datasheets
datasheets/CELL.md (generated, committed) and build/datasheets/CELL.pdf (one page, `make views`):
pins, function, area, the Liberty figures at the middle grid point at tt, ss and ff, and the kit
reference's figures from its own Liberty at the same corner and grid point (sg13g2_dlygate4sd3_1
beside jx_setfilt_1, sg13g2_dlhq_1 beside jx_dicelat_1, sg13g2_dfrbp_1 beside jx_dfdiceff_1; kit
constraints at its first grid point, 0.0186 ns, ours at 50 ps edges).
- We draw the PDF with matplotlib's pdf backend, which `make setup` installs into .venv, so the
  datasheet needs no system tool. Beside the figures it has one plot per delay arc: the Liberty
  delay against the three table loads at the middle input slew (0.3294 ns), rise and fall, at
  tt, ss and ff.
- A sheet that would run past one A4 page, or a file that is not a one-page PDF, fails and
  leaves no PDF.
- `python -m juxel.views.datasheet CELL [--lib-dir DIR] [--lef LEF] [--md MD] [--pdf PDF]`.
