# Liberty, Verilog models and datasheets

Views of the built cells (jx_setfilt_1, jx_dicelat_1) that timing tools read, all made from the
project's own ngspice runs on the klayout-pex netlist that signoff judges ([library] extracted).

| view | path | made by | in CI |
|---|---|---|---|
| Liberty, one library a corner | lib/juxel_tt.lib, juxel_ss.lib, juxel_ff.lib | `make lib` (juxel.characterise) | not rebuilt; signoff's arcs simulates the committed files again |
| Verilog model | cells/CELL/CELL.v | body: source; specify block: juxel.views.verilog from lib/juxel_tt.lib | `make cells` writes build/verilog/CELL.v; [[rebuilt]] holds it equal |
| datasheet | datasheets/CELL.md (committed), build/datasheets/CELL.pdf | juxel.views.datasheet (`make views`), groff ms + tbl | not run |

## Contract of the Liberty files
- Kit units and conventions (those of the kit's sg13g2_stdcell libraries): time 1 ns, capacitance
  1 pF, energy pJ, leakage 1 pW; thresholds 50 % (delay), 20 % / 80 % (slew), slew_derate 1;
  inputs driven as straight ramps (the whole ramp is slew / 0.6); one output load, a capacitor.
- Tables 3 x 3: input slew 0.0186, 0.3294, 1.263 ns by load 0.001, 0.0234, 0.108 pF, all values of
  the kit's own index, so that a kit figure sits beside ours with no interpolation.
  max_capacitance 0.108 pF, max_transition 1.263 ns.
- A delay is that of the slowest side state: every stable state from which the related pin's edge
  makes the output edge is simulated at every grid point, and the slowest is written; its output
  slew beside it. Arc energy (rise_power, fall_power) is the mean over those states of what VDD
  delivers over the trial, less the standing current, less C_load x VDD^2 on a rising output.
- Pin energy (an input edge that leaves the output) is written per side state (`when`), by input
  slew (3 x 1).
- Pin capacitance: charge of the pin's source over the swing, every edge at 18.6 ps and 1 fF;
  rise_ and fall_capacitance the means of each edge, capacitance theirs.
- Leakage: VDD x the VDD current of each stable state after a 2 us hold (mean of the last 100 ns;
  the long-L devices of the filter settle for about 1 us after an edge: 1.22 nA at 20 ns,
  0.65 nA at 1 us, 0.64 nA at 4 us, against 0.637 nA from a DC operating point, jx_setfilt_1 at
  tt); cell_leakage_power the mean of the states.
- Setup and hold of the latch: scalar, D against GATE falling, by bisection (11 steps over
  -1.5 to 2.5 ns, about 2 ps) at 50 ps edges and 1 fF; a trial works when Q ends within 30 % of
  the swing of the right rail and, for hold, Q never passes 50 % of the swing. The figure is the
  least offset that works. Both ends of the search are run first; a search whose ends do not
  bracket fails the session.
- jx_dicelat_1's arcs follow its function, not only the kit latch's set: D (combinational),
  GATE (rising_edge, non_unate), SET_B falling (preset), RESET_B falling (clear), and the two
  releases: SET_B rising makes Q fall while the latch is transparent with D low (clear type,
  negative_unate), RESET_B rising makes Q rise under SET_B low or while transparent with D high
  (preset type, positive_unate). signoff's liberty check ("complete") asks for every change the
  function allows.
- Not written: recovery and removal of SET_B and RESET_B against GATE, and minimum pulse widths
  (signoff does not ask for them; its arcs check would simulate them if present). jx_setfilt_1 is
  written as a buffer (Y = A): Liberty has no form for its rejection of short pulses; the
  rejection width is in docs/setfilt.md and the spec rows.
- Every figure is of the typical extraction: the kit's res/cap corners (wcs at ss, bcs at ff) are
  not applied to the klayout-pex netlist (as for every bench of the project).

## Flip-flop jx_dfdiceff_1
In lib/ since the run of 2026-12-23 02:45 to 03:47 UTC (figures: "jx_dfdiceff_1: DF-DICE flip-flop",
section "Liberty figures"; 201 core-minutes for the three cells, over the 60 core-minute budget).
Contract of its Liberty group (juxel.characterise kind "ff"):
- Inputs D, CLK, SET_B, RESET_B; output Q; `ff (IQ,IQN)` with next_state D, clocked_on CLK,
  preset !SET_B, clear !RESET_B, clear_preset_var1 L, clear_preset_var2 H (clear wins);
  Q's function IQ; CLK carries `clock : true`.
- Arcs (3 x 3, slowest side state): CLK (rising_edge, non_unate; cell_rise and cell_fall),
  SET_B falling (preset, negative_unate), RESET_B falling (clear, positive_unate), and the release
  RESET_B rising under SET_B low (preset, positive_unate), which the cell makes and Liberty's
  clear_preset_var1 L implies.
- Constraints: setup_rising and hold_rising of D against CLK, scalar, rise_ and fall_constraint,
  by bisection as for the latch but over -3 to 3 ns (FF_WINDOW; 11 steps, about 3 ps; 50 ps
  edges, 1 fF; the extracted cell's setup reaches 0.71 ns at tt), each from both
  stored levels with CLK low and D at the other level: Q switches at the edge (setup: Q must end
  at D's new level; hold: at its old one) or Q stands (it must also never pass 50 % of the
  swing). The greater of the two is written; both are kept in result.json (constraint_sides).
- Trials walk from the DC operating point of a vector with clear (0, 0, 1, 0) or preset
  (0, 0, 0, 1) low, 8 ns between lead-in edges and after the event. Check (a one-off deck, not
  kept in the repository, 2026-12-23): the extracted cell at ss, slew 1.263 ns, 0.108 pF,
  brings Q within 10 % of its rail 7.23 ns after SET_B's 50 % point (its slowest arc; CLK
  5.81 ns); a trial runs 10.1 ns past that point (the rest of the ramp and 8 ns). Per corner:
  368 trials (162 arc trials over 18 start states, 186 pin-energy trials, 20 leakage holds of
  2 us) and 8 bisections of 13 runs.
- What signoff asks of an ff (liberty "complete" and "senses", from its own state machine, in
  which both preset and clear low is left unjudged): CLK rise to Q rise and fall, SET_B fall to Q
  rise, RESET_B fall to Q fall, each with its transition table, and setup and hold of D (the
  next_state pins not in clocked_on) with a rise_ and a fall_constraint; a capacitance on every
  input. Recovery and removal are not asked for, nor minimum pulse widths: neither is written
  (the kit's sg13g2_dfrbp_1 has both). The release arc RESET_B rising has no change in signoff's
  model, so its arcs check lists it as not simulated.
- Verilog (cells/jx_dfdiceff_1/jx_dfdiceff_1.v, source body): Q takes delayed_D on delayed_CLK
  0 to 1, an edge from or to x keeps Q only where Q equals D, SET_B / RESET_B act undelayed, clear
  wins; juxel.views.verilog writes `(posedge CLK => (Q : D))`, the preset and clear paths and
  `$setuphold (posedge CLK, posedge|negedge D, ...)` driving delayed_CLK and delayed_D. The
  specify block is written from lib/juxel_tt.lib like the other cells'.
- Datasheet kit reference: sg13g2_dfrbp_1 (D, CLK, RESET_B, Q; it has no SET_B and no release
  arc, shown as "-").
- `python -m juxel.characterise` takes --netlist-dir (default build/pex), --lef-dir (default lef/)
  and --work (default build/lib); a missing LEF writes no library. `make lib` characterises the
  cells of the Makefile's CELLS.

Try run at tt (not committed; build/lib_try/), `python -m juxel.characterise --cells
jx_dfdiceff_1 --corners tt --jobs 1 --netlist-dir build/lib_try/netlist --lef-dir build/lef
--work build/lib_try/work --out build/lib_try`, 2026-12-23 00:24-01:12 UTC at 3f16596 with
the flip-flop's changes uncommitted: schematic netlist (a copy of the scratch file
jx_dfdiceff_1_sch.spice, sha256 85a6430a...; no AS/AD, no parasitics), area from the LEF of
build/lef (110.88 x 3.78 um). One session, 2926 s wall, 48.8 core-minutes. At slew 0.3294 ns,
load 0.0234 pF:

| figure | schematic |
|---|---|
| CLK -> Q rise / fall | 1736.7 / 1595.8 ps |
| SET_B -> Q rise (preset) | 1962.3 ps (side states 1892.6 to 1962.3 ps) |
| RESET_B -> Q fall (clear) | 1781.6 ps (SET_B low side states 1760.7 to 1761.2 ps) |
| RESET_B rising -> Q rise (release under SET_B low) | 1754.8 ps |
| Q transitions | 145.2 to 150.3 ps |
| setup D rise / fall | 269.5 / 273.4 ps (the two stored levels within 2 ps) |
| hold D rise / fall | -265.6 / -269.5 ps |
| pin capacitance D, CLK, SET_B, RESET_B | 21.59, 21.58, 21.60, 21.61 fF |
| cell leakage | 4404 pW (20 states, 4186 to 4739 pW) |

That session searched setup and hold over -1.5 to 2.5 ns; the bisections alone, rerun over the
final -3 to 3 ns (a one-off deck of the same bisections, 798 s), gave setup 269.5 / 272.5 ps
and hold -266.6 / -269.5 ps, within the 3 ps step.

A second simulation of CLK -> Q at that point (a plain deck with ngspice's meas, 5 ps steps,
a one-off deck not kept in the repository) gave 1737.6 / 1595.7 ps and transitions 149.7 /
145.0 ps (Liberty 150.3 / 145.2 ps). The try Liberty reads in OpenSTA with no warning and in
Yosys; signoff's "complete" and "senses" logic, run on it with signoff's own reader and state
machine, finds no arc missing or against the function.

Try run at tt on the extracted netlist (klayout-pex, build/pex/jx_dfdiceff_1.spice of 00:34 UTC,
sha256 44f2c59a...; copied to build/lib_try/pex/netlist, LEF of the same build), 00:55-01:50
UTC, 55.2 core-minutes: FAILED, no Liberty written. SET_B falling from D = 0, CLK = 0,
RESET_B = 1, Q = 1 (Q set by a preset, then SET_B released) must leave Q at 1; Q falls to
-0.013 V and stays below 50 % of the swing for 0.86 ns (about 2.5 to 3.4 ns after SET_B's 50 %
point), then returns to 1.2 V, at all three input slews. The schematic netlist dips 4 mV in the
same trial. The other figures of that session (measured as the characteriser does, the three
trials left out; not a Liberty), slew 0.3294 ns, 0.0234 pF:
CLK -> Q 2547.4 / 2297.1 ps (rise / fall), SET_B -> Q 3595.8 ps, RESET_B -> Q 3027.4 ps, the
release 3090.1 ps, setup 466.8 / 705.1 ps, hold -462.9 / -701.2 ps (rerun over -3 to 3 ns:
468.7 / 706.1 and -462.9 / -700.2 ps), pin capacitances 20.5 to 21.5 fF, leakage 4780 pW; a
second simulation of CLK -> Q gave 2548.8 / 2296.9 ps.

Not done: ss and ff, signoff's own run (it needs the cell in lib/ and a clean extracted
netlist), the datasheet of the real cell (it needs all three corners), recovery, removal and
minimum pulse widths.

## One session a cell and corner
juxel.characterise writes one ngspice deck per cell and corner (one thread): an ideal source on
every pin and supply, a capacitor on the output, and a .control part that runs every trial in turn
(alter the PWL sources and the load, tran, wrdata) and then the bisections in ngspice's control
language. Each trial starts from the DC operating point of a vector that sets the state (the
latch transparent) and walks to its start state with 50 ps edges 5 ns apart (10 ns for the
filter), found by a breadth-first search of the cell's logic model. Trials per corner:
jx_setfilt_1 20 (18 arc trials over 2 start states, 2 leakage holds); jx_dicelat_1 354 (180 arc
trials over 20 start states, 156 pin-energy trials, 18 leakage holds) and 4 bisections of 13 runs. The time step is at most 100 ps (against 20 ps and
5 ps on 60 arc trials: delays within 0.14 %, slews 0.4 %, energies 0.4 %).

## Runs
- `make lib JOBS=6` at commit be23cab, 2026-12-22 22:25 UTC (the `comment` of each library):
  6 sessions side by side on an 8-core host, 12.7 core-minutes, 4.3 min wall (budget 60
  core-minutes). Three runs of the day (ea6b0e3 with the characteriser uncommitted, eb8b6ce,
  be23cab) wrote the same tables, byte for byte but the comment.
- signoff, `signoff run signoff/juxel.toml --only logic,liberty,arcs` on the committed files
  (2026-12-22 21:50 UTC, on the tables above; the full `signoff run signoff/juxel.toml` of
  22:06 UTC gave the same, with faults 6 of 6 caught, verdict SIGNOFF OPEN): every item of jx_setfilt_1 and jx_dicelat_1 passed at tt, ss and ff: logic (Liberty's
  function and the Verilog model against the transistors), liberty (pins, area 32.659 and
  114.31 um2, senses, completeness, specify within the tables), arcs (one grid point of every
  delay and slew table within 5 % or 2 ps, each setup and hold works and is disturbed 30 %
  short, capacitance, three leakage states and pin energies within a factor of 1.35).

| session | wall |
|---|---|
| jx_setfilt_1 tt / ss / ff | 3 / 3 / 3 s |
| jx_dicelat_1 tt / ss / ff | 252 / 247 / 258 s |

## Tests and cross-checks
- `make test` characterises jx_setfilt_1 at tt (tests/test_characterise.py, about 6 s): two 3 x 3
  delay and slew tables on the kit's index values, each row growing with the load, delays between
  1 and 3 ns; the Liberty rise and fall delay and slew at the middle grid point against a second
  simulation (juxel.benches.arcpoint, a plain deck with ngspice's meas) within 3 %. Missing,
  garbled or short wrdata files, an output that never crosses its thresholds, a bisection with no
  result or whose ends do not bracket (both orders), a missing grid point or capacitance edge, a
  missing or foreign netlist all fail; the slowest side state is taken in both orders.
- Fault liberty_edges_swapped (tests/faults/liberty_edges_swapped.patch, a deliberate test bug):
  the writer files each arc's rise under fall and its fall under rise. signoff plants it in a copy,
  rebuilds jx_setfilt_1 and runs the test above, which fails (the filter's rise and fall delays
  at the middle point differ by more than 6 %: test_setfilt_rise_fall_apart). It rebuilds one cell
  and characterises one corner (review DR-13).
- Cross-check kit_clk_q (tests/test_crosscheck.py test_kit_clk_q): the kit latch sg13g2_dlhq_1,
  extracted by our flow, in bench dicelat's timing deck at tt with a 96.6 ps GATE edge and 23.4 fF
  on Q: GATE-to-Q 273.6 ps (Q rising) and 275.6 ps (Q falling), Q transitions 104.05 ps and
  80.15 ps, against the kit's own Liberty table at that grid point: 250.9, 251.6, 102.79 and
  78.46 ps (ours / kit 1.090, 1.096, 1.012, 1.022; tolerance 1/1.25 to 1.25 each; run 2026-12-22
  21:28 UTC). A factor of 2 on any figure fails. Exchanged edges are caught by the transitions
  (ratios 0.780 and 1.326 when exchanged), not by the delays, whose rise and fall lie 0.6 ps
  apart in the kit's table.

## Datasheets
datasheets/CELL.md (generated, committed) and build/datasheets/CELL.pdf (one page, `make views`):
pins, function, area, the Liberty figures at the middle grid point at tt, ss and ff, and the kit
reference's figures from its own Liberty at the same corner and grid point (sg13g2_dlygate4sd3_1
beside jx_setfilt_1, sg13g2_dlhq_1 beside jx_dicelat_1; kit constraints at its first grid point,
0.0186 ns, ours at 50 ps edges). The PDF needs groff's pdf device (Debian package groff; .ci/run
installs it where missing).
