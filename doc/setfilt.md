# jx_setfilt_1: SET filter

Function: Y follows A; a pulse on A, of either polarity, shorter than the filter rejection width
leaves Y at its rail. Pins A (input), Y (output), VDD, VSS. Size 12.48 x 3.78 um (26 CoreSites),
47.17 um2 (signoff CELL.area_um2).

## Circuit (cells/jx_setfilt_1/jx_setfilt_1.cdl, 18 devices, sg13_lv_nmos / sg13_lv_pmos)
An inverting C-element with a weak keeper, fed directly and through a chain of long-L inverters,
then a restoring inverter, as the specification names it. A buffer on A feeds both C-element
inputs, and the keeper's gate has its own inverter on X.

| stage | nets | NMOS / PMOS width (um) | L (um) |
|---|---|---|---|
| input inverter | A -> AN | 0.30 / 0.40 | 0.13 |
| buffer inverter | AN -> AB | 0.50 / 0.80 | 0.13 |
| delay chain, two inverters | AB -> n1 -> AD | 0.25 / 1.20 | l_dly 1.22 |
| C-element, series stacks | AB, AD -> X | 0.50 / 1.20 | 0.13 |
| keeper's own inverter | X -> XN | 0.30 / 0.30 | 0.13 |
| weak keeper inverter | XN -> X | 0.30 / 0.30 | l_k 1.00 |
| restoring inverter | X -> Y | 0.50 / 1.20 | 0.13 |

- The chain has an even number of stages, so AB and AD carry the same polarity. X changes when
  both agree and the keeper holds it while they disagree.
- The buffer gives the chain and the C-element the same sharp edge, whatever A's slew. Straight
  from A, a slow edge reached the C-element's direct input and the long-L chain at different
  points of the ramp and narrowed the window in which the two agree.
- The keeper is driven from X through its own inverter, not from Y. A heavy load on Y then cannot
  hold the keeper in its old state while the C-element lets go of X.
- Sizes: cells/jx_setfilt_1/start.yaml, through the generated jx_setfilt_1_sizing.param. Nothing is read back
  from layout.

## Layout (juxel/cells/jx_setfilt_1.py on juxel/layout/row.py and juxel/layout/route.py)
One routed row on the template, islands left to right. juxel.layout.route joins the nets on the
middle-band Metal1 tracks 1 and 2 and on Metal2 and Metal3 inside the upper-metal band.

| island | columns, left to right |
|---|---|
| buffer | AN, gate A, VSS / VDD, gate AN, AB |
| chain | n1, gate AB (l_dly), VSS / VDD, gate n1 (l_dly), AD |
| C-element, keeper, restoring inverter | VSS / VDD, gate AB, series diffusion, gate AD, X, gate XN (l_k), VSS / VDD, gate X, Y |
| keeper's own inverter | XN, gate X, VSS / VDD |

- Pins: A on track 1 and Y on track 2, each with a Via1 landing on the routing grid.
- No PMOS is wider than 1.20 um. A PMOS Activ that reaches lower breaks NW.c and pSD.i against
  the template's NWell and pSD, which start at y 1.75 and 1.76 um.

## Sizing
- l_dly 1.22 um puts the least rejection at ff at 860 ps on Magic's netlist, 60 ps above
  set.width_ps (823 ps on the schematic).
- The chain's NMOS at 0.25 um and the keeper at L 1.00 um bring the two polarities' pass at ss
  together. The ratio of the slowest pass at ss to the least rejection at ff is 2.62 on the
  schematic and 2.67 on Magic's netlist (table below), under set.pass_factor 3.0.

Narrowest pulse that passes at ss on Magic's netlist, positive / negative (ps), at the four ends
of the Liberty's ranges. Run: a sweep with bench setfilt's deck (Search of 11 steps up to
4800 ps) on the netlist of `signoff extract` at commit dddf3d0, 2026-12-24 (scratch script, not
kept).

| A's edge (0-100 %) | Y load | narrowest pass |
|---|---|---|
| 50 ps | 1 fF | 2257 / 2248 |
| 2105 ps | 1 fF | 2248 / 2264 |
| 50 ps | 108 fF | 2292 / 2285 |
| 2105 ps | 108 fF | 2280 / 2299 |

- 2105 ps is the whole ramp of the Liberty's max_transition of A (1.263 ns between 20 % and
  80 %), and 108 fF its max_capacitance of Y.

## Bench setfilt (juxel/benches/setfilt.py)
Each pulse drives A through a straight ramp and loads Y with a capacitor. The width is taken at A
between its 50 % points. Y rejects a pulse while it stays within 10 % of its rail and follows it
once it comes within 10 % of the other rail.

| figure | A's edge (0-100 %) | Y load | what |
|---|---|---|---|
| reject_ok, reject_peak_mv | 50 ps | 5 fF | an 800 ps pulse (set.width_ps) of each polarity |
| pass_ok | 50 ps | 5 fF | a 2400 ps pulse (set.pass_factor x set.width_ps) of each polarity |
| width_pos_ps, width_neg_ps, width_ps, width_max_ps | 50 ps | 5 fF | rejection width of each polarity, by bisection between 0 and 4800 ps |
| pass_limits_ok, pass_limits_pos_pct, pass_limits_neg_pct | the ramp of A's max_transition | Y's max_capacitance | a 2400 ps pulse of each polarity, and how far Y moved (% of VDD) |
| delay_ps, energy_fj | 50 ps | 5 fF | A to Y for a 10 ns pulse, and its energy from VDD |

- The limits come from the committed Liberty of the corner (lib/juxel_tt.lib, juxel_ss.lib,
  juxel_ff.lib): A's max_transition (else default_max_transition) and Y's max_capacitance. The
  ramp is max_transition x slew_derate_from_library over the span between the slew thresholds.
  A Liberty that is missing, lacks any of these or gives rise and fall thresholds that differ
  fails the bench.
- A mismatch sample runs only the 800 ps and 2400 ps pulses.
- tests/test_crosscheck.py holds the pass_limits figures against a second deck written apart,
  on Magic's netlist at ss, at 108 fF and at 1 pF.

## Figures (run: `make signoff` at commit dddf3d0, 2026-12-24, on Magic's netlist)

| corner | reject_ok | pass_ok | pass_limits_ok | width pos / neg (ps) | pass_limits pos / neg (%) | delay_ps | energy_fj |
|---|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 1 | 1 | 1 | 1291 / 1381 | 100.3 / 100.3 | 1548 | 136 |
| ss 1.08 V 125 C | 1 | 1 | 1 | 2187 / 2173 | 99.7 / 99.1 | 2447 | 106 |
| ff 1.32 V -40 C | 1 | 1 | 1 | 860 / 961 | 100.3 / 100.3 | 1073 | 173 |

- setfilt_reject, setfilt_pass, setfilt_width and setfilt_pass_limits: met at every corner.
- setfilt_reject_mc: met in 30 of 30 mismatch samples at tt.
- setfilt_width_tight (stretch, max 1600 ps), judged on the lesser polarity: unmet at ss, 2173 ps.
  It stays in signoff/pending.
- energy_fj is the VDD energy of one 10 ns positive pulse (Y up and down) into 5 fF. The long-L
  stages' slow edges draw most of it. Not yet optimised (brief:loop).
- Cross-check (tests/test_crosscheck.py, on the klayout-pex netlist): each polarity's width
  against the delay from A to AD, measured alone with the same input edge and load. A positive
  pulse is rejected while AD has not yet risen when A falls, so the positive width sits near the
  rising delay and the negative near the falling one. The figures are in the test.

## Verilog model (cells/jx_setfilt_1/jx_setfilt_1.v)
The model is a buffer, Y = A, with the specify block's path delay.

- Not modelled: the rejection width. In the circuit a pulse on A shorter than it leaves Y at its
  rail. In the model a zero-delay run passes every pulse, and a timed run (specify delays on)
  drops the pulses shorter than the path delay by the simulator's default pulse limits, which is
  another width than the circuit's.

## Not done
Antenna rules are not run by signoff. Liberty, Verilog model and datasheet: "Liberty, Verilog
models and datasheets" (the Liberty writes the filter as a buffer, A to Y 1.43 to 2.18 ns at
tt over its grid; it has no form for the rejection of short pulses).
