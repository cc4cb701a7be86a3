# jx_dicelat_1: DICE latch with preset and clear

Function: transparent while GATE is high (Q follows D), opaque while GATE is low. SET_B low presets
(Q = 1), RESET_B low clears (Q = 0), whatever GATE is; RESET_B wins when both are low. Pins D, GATE,
SET_B, RESET_B (inputs), Q (output), VDD, VSS. Size 30.24 x 3.78 um (63 CoreSites), 114.31 um2
(signoff CELL.area_um2), 3.71 times sg13g2_dlhq_1 (30.84 um2; goal dicelat_area_over_dlhq).

## Circuit (cells/jx_dicelat_1/jx_dicelat_1.cdl, 46 devices, sg13_lv_nmos / sg13_lv_pmos)
- Storage: DICE nodes X1..X4 after Calin 1996 ("Redundancy methods in ASICs", "Dual-Interlocked
  Cell (DICE)"): Xi pulled up by a PMOS gated by X(i-1), down by an NMOS gated by X(i+1). Stored
  Q = 1 is X1 = X3 = 1, X2 = X4 = 0; Q = not X2.
- Write: clocked inverters from Z into X1 (phase G1/GB1) and X3 (phase G2/GB2), on split phases
  ("The DF-DICE storage element for immunity to soft errors", section III, CLKB1 and CLKB2): each
  phase has its own GATE inverter (GATEBi), NAND3(GATEBi, SET_B, RESET_B) (Gi) and inverter (GBi),
  so a hit on any one phase net opens one writer, which reaches one DICE node only.
- The written nodes' own DICE devices are weak (L 0.60 um) so that the writers overpower them:
  MN1 and MN3 0.15 um wide, MP1 and MP3 0.30 um. X2 and X4 follow through their own devices
  (0.30 / 0.50 um). The two widths are set by the cold write and by SEU recovery ("Write at the
  slow corner from -40 C to 125 C").
- Preset and clear act on X1 and X3 through the writers: SET_B or RESET_B low opens both writers
  whatever GATE is, and the data gate Z = not((D or SBN) and RESET_B), SBN = not SET_B, writes 1
  or 0.
  Release: the writers close one gate delay (Gi) and two (GBi) after SET_B or RESET_B rises, Z
  follows after two; the functional deck below releases with D opposite and checks the hold.

### Start sizing (before the loop), and why this circuit
Sized at tt on the schematic, with the kit's models and rough junction areas, then checked at ss
and ff, before any layout (scratch decks, not kept; the committed evidence is the post-layout
runs below). Two circuits were tried and dropped on the way, and the reasons stand as design rules:
1. Writers fighting a full-strength interlock: no write at tt, ss or ff (the stacked writer PMOS
   loses to the DICE NMOS). Hence weak written-node devices.
2. Writers with the written nodes' DICE devices clocked off while transparent (series devices in
   MP1/MN1/MP3/MN3): the inner node of such a stack, hit by the plan's pull-down on a 1, swings far
   below VSS (it has only a p+ junction, reverse biased) and couples through the DICE device's gate
   into a second node (X4): 1000 fC flipped the cell at tt, ss and ff. Hence no clocked device
   inside the interlock.
3. Preset and clear as PMOS pull-ups on two nodes each, with the phase NAND3 taking SET_B and
   RESET_B: correct and upset-free, but the layout could not be routed in one row on Metal1 and
   Metal2 (SET_B and RESET_B must reach both ends of the cell besides the four X nets and D).
   Hence preset and clear through the writers, which keeps every control net in one cluster.

## Layout (juxel/cells/jx_dicelat_1.py on juxel/layout/row.py and juxel/layout/route.py)
A roomy row cell: every gate and contact column 0.50 um apart, so that Via1 landings may sit on
any of them; split gates (one GatPoly column, an NMOS half and a PMOS half on different nets and
lengths) for the DICE nodes; three middle-band Metal1 tracks (y 1.26, 1.68, 2.10 um) for the widths
used (widest sg13_lv_nmos 0.40 um, sg13_lv_pmos 0.74 um). The nets are joined by juxel.layout.route,
a negotiated-congestion maze router on those tracks and on six levels each of Metal2 and Metal3
(y 0.84 to 2.94 um), deterministic and bounded by a pass count. The island order was chosen by a
seeded search over orders scored by the nets that must cross each strap column, then fixed in the
generator. It interleaves the control islands with the DICE nodes, so that no strap column carries
more nets than the Metal2 levels can take.

| island, left to right | devices |
|---|---|
| data gate | Z = not((D or SBN) and RESET_B) |
| SET_B inverter | SBN = not SET_B |
| phase 1 | GATEB1 = not GATE, G1 = NAND3(GATEB1, SET_B, RESET_B) |
| phase 2 | GATEB2, G2 as phase 1 |
| X4 | DICE MP4 (gate X3) and MN4 (gate X1) on one split gate |
| phase 2 inverter | GB2 = not G2 |
| X3 | writer 2 (Z on G2 / GB2), DICE MP3 (gate X2) and MN3 (gate X4) |
| X2 | DICE MP2 (gate X1) and MN2 (gate X3) on one split gate, output inverter X2 -> Q |
| X1 | writer 1 (Z on G1 / GB1), DICE MP1 (gate X4) and MN1 (gate X2) |
| phase 1 inverter | GB1 = not G1 |

A writer island holds four gate columns: Z (the writer's NMOS), a split gate of the writer's NMOS
on G1 and MP1 (gate X4, L l_xw), the node's contact, a split gate of MN1 (gate X2, L l_xw) and the
writer's PMOS on GB1, then Z (the writer's PMOS). X3's island is the same with phase 2.

Metal2 and Metal3 keep inside the template's upper_metal band (y 0.355 to 3.425 um), where a
block's power grid drops its via stacks onto the rails with a 0.29 um pad on every metal. Before
this band the cell also used Metal2 levels at y 0.42 and 3.36 um, which such pads would have met
closer than Mn.b.

Pins: GATE, SET_B, RESET_B, D and Q on Metal1, each over a grid point of the 0.48 um grid. The
router keeps a Metal2 window over each pin for the block's Via1 and a way out of the band ("Block
pin access", rule 1). In the LEF a pin's PORT holds its net's own Metal1, Metal2, Metal3, Via1 and
Via2, and the rest is under OBS (rule 2). The pins have an access point at every 5 nm track offset
(juxel.views.access, tests/test_access.py).

Run: `make cells` and the signoff run of 2026-12-23 on 6bd2e90 (the pins' Metal2 windows).

| figure | value |
|---|---|
| width | 30.24 um |
| router passes | 7 of 150 |
| signoff drc | no violation (the kit's KLayout deck) |
| signoff lvs | 46 devices and 7 ports match, port order as the LEF's |
| signoff pex | 39.81 fF of wiring |
| signoff routed | the block's DRC and LVS clean with this cell in it |

### Spacing of the sensitive pairs (juxel.hardening; rule 2.0 um, drain diffusion edge to edge)
Run: `python -m juxel.hardening jx_dicelat_1` on 2026-12-23 at 6bd2e90 (also signoff bench
hardening, row dicelat_pair_spacing).

| pair | distance |
|---|---|
| X1 / X3 | 6.395 um |
| X2 / X4 | 6.270 um |

## Write at the slow corner from -40 C to 125 C (bench cold)
The write is a ratioed fight between a writer and the written node's own DICE devices, and
temperature inversion makes it weakest at ss, 1.08 V and -40 C. Bench cold (juxel/benches/cold.py,
signoff rows dicelat_write_cold and dfdiceff_write_cold, at most 1.25) drives GATE pulses of 10 ns
that write 0, 1 and 0 at each temperature and takes GATE rising to Q, 50 % to 50 %, the worse of
the two edges, with Q into 10 fF. A latch not written by the end of a pulse fails the run.

- The bench runs the spec's ss process and VDD at each temperature, whatever corner signoff names
  (it is no_corners and writes its own header per temperature).
- The latch's first pulse writes 0 from the power-up state. D changes 2 ns before each pulse.
- The flip-flop takes bench dfdiceff's clean run at the spec's clock (clock.rate_mhz) and CLK
  rising to Q, the worse edge ("jx_dfdiceff_1: DF-DICE flip-flop").
- Figures: CELL_delay_TEMP_ps per cell and temperature (TEMP m40 for -40 C) and CELL_delay_ratio,
  the delay at -40 C over the delay at 125 C. CELL is dicelat or dfdiceff, dlhq or dfrbp with
  `--kit`. Signoff names them cold.NAME.
- Written means Q within 10 % of VDD of the written rail at the end of a pulse or a cycle. A cell
  not written, a missing or non-positive delay, any ngspice fault or a missing netlist fails the
  run (exit 1, "cold: FAIL: ..." on stderr, no ratio printed).
- Netlists: under signoff $SIGNOFF_NETLIST, which holds every cell of the bench's list.
  Elsewhere `--netlists DIR` (CELL.spice, default build/extracted, from `signoff extract`). With
  `--kit`, the kit cells extracted by juxel.extract (build/kit/pex/).
- One ngspice run per cell and temperature, `--jobs` of them side by side, one thread each.

| GATE to Q (ps) | -40 C | -25 C | -10 C | 25 C | 125 C | -40 C over 125 C |
|---|---|---|---|---|---|---|
| jx_dicelat_1 | 979.6 | 967.5 | 954.5 | 921.5 | 827.9 | 1.183 |
| sg13g2_dlhq_1 | 356.5 | 355.7 | 355.1 | 354.5 | 354.0 | 1.007 |

Runs: jx_dicelat_1 by `python -m juxel.benches.cold --netlists build/extracted` on 2026-12-23 at
6bd2e90 (Magic's netlist; the signoff run there gave the same ratio);
sg13g2_dlhq_1 by `python -m juxel.benches.cold --kit` on 2026-12-23 at 35e5800 (the kit cell
extracted by juxel.extract).

- Before, with MN1 and MN3 at 0.30 um, Magic's netlist of 241ea8a gave 1055 ps at 125 C and
  1786 ps at 25 C, and at -40 C the latch was not written (scratch decks with 10 ns GATE pulses).
  tests/test_cold.py keeps that case on the schematic: the bench must fail on it.
- The PMOS writer stack loses to MN1 at cold, so MN1 and MN3 are 0.15 um, the narrowest Activ.
  Their contacted diffusion widens to 0.30 um beside the gate and keeps Gat.d from it
  (juxel/layout/row.py, tests/test_row.py).
- MP1 and MP3 stay 0.30 um. At 0.15 um the flip-flop's master missed its SEU row at ss: 19 flips,
  all with CLK high and Q = 1, where a pulled-down XM1 must be restored by its weak PMOS while XM2
  rises (signoff run of 2026-12-23 on 35e5800). A longer L instead of a narrower W gave 1.28 at
  l_xw 1.2 um on the schematic, past the row.
- The SEU rows of both cells hold with these widths at tt, ss and ff (signoff runs on a64b198 and
  on 6bd2e90).
  The tables below are of the earlier sizing and layout (wn_xw 0.30 um).

## Bench dicelat
Bench dicelat (juxel.benches.dicelat, signoff bench dicelat) runs one corner. It hits every net of
jx_dicelat_1 with charge and times the latch, and `--kit` runs the same bench on the kit latch
sg13g2_dlhq_1 for comparison. It uses the shared injection of "Benches: ngspice runs and
single-node injection".

| cell | pins | storage nodes |
|---|---|---|
| jx_dicelat_1 | D GATE SET_B RESET_B Q VDD VSS | X1..X4 |
| sg13g2_dlhq_1 | Q D GATE VDD VSS | qint, qint_b (from the kit's CDL) |

We judge the kit latch after extraction: build/kit/pex/sg13g2_dlhq_1.spice, which juxel.extract
makes from the kit's GDS and CDL, read in place, when it is missing or `--extract` is given.

### Timing deck
The timing deck runs first, and it also gives the stored rails: Q = 0 held at 7.9 ns with D = 1,
Q = 1 held at 13.9 ns with D = 0, GATE low. Each storage node must sit within 10 % of VDD of a
rail and on the other rail in the other state, else the run fails. We read the rails, never
assume them.

- Inputs come from ideal sources. Every D and GATE edge is a straight ramp of EDGE, 100 ps from
  0 to 100 % (80 ps 10-90 %). Q is loaded by CLOAD, 10 fF.
- D to Q is 50 % to 50 % with the latch transparent (GATE high), the worse of D rising and
  falling. GATE to Q is GATE rising to Q, 50 % to 50 %, with D set to the new value 2 ns before,
  the worse of Q rising and falling.
- Q's transitions are 20 % to 80 % of VDD, the kit Liberty's slew thresholds with no derating:
  Q rising after the GATE edge at 8 ns and Q falling after the one at 14 ns, each from Q's first
  crossing of the start level after 7.5 ns (13.5 ns) to its first crossing of the end level. They
  are measured after the transient, so no other figure moves with them.
- Write energy is VDD times the charge out of the VDD source over WINDOW, 4.1 ns from 0.1 ns
  before GATE starts to rise to 2.9 ns after it has fallen, for one GATE pulse of 1 ns that
  writes a new value. Nothing is subtracted, so leakage in the window is included. The energy the
  ideal D and GATE sources put into the pins is not counted.
- The characteriser and the cross-checks call the timing deck with their own slew (20-80 %, drawn
  as a ramp of slew / 0.6) and load. Delays stay 50 % to 50 % and the measure times stay where
  they are. A ramp outside 0 < slew / 0.6 <= 0.5 ns, or a negative load, fails.

### Injection
- The latch is opaque (GATE low), D is held opposite the stored bit (review case 3), SET_B and
  RESET_B are high and Q is loaded by 10 fF.
- We hit every net of the cell's subcircuit but VDD, VSS and the input pins D, GATE, SET_B and
  RESET_B, in both stored states, with every charge of the spec's list. Q is hit. Every net the
  schematic CDL names, but those, must be in the netlist.
- The input pins are driven from outside the cell: a SET on them is the case of the *_set rows
  and the job of the DF-DICE cells.
- After the timing deck come the probe, the sweep of every hit and the Qcrit bisections.

### Figures
Figure lines read "name = number", and signoff names them dicelat.NAME.

| figure | what |
|---|---|
| seu_flips | hits (net, state, charge) after which a storage node is off its rail 5 ns after the hit |
| seu_unmoved | hits below the largest charge that left their net short of VDD/2 |
| seu_hits | hits simulated (nets x 2 states x charges) |
| d_q_ps, d_q_rise_ps, d_q_fall_ps | D to Q, the worse edge and each edge of D |
| gate_q_ps, gate_q_rise_ps, gate_q_fall_ps | GATE to Q, the worse edge and each edge of Q |
| gate_q_rise_tran_ps, gate_q_fall_tran_ps | Q's transition on those two edges (no worse-of figure) |
| write_energy_fj, write1_energy_fj, write0_energy_fj | write energy, the greater and each value written |

Text lines have no "name =" form and are never read as figures:

- "seu NET STATE idle V POLARITY: extreme ... V at ... fC; flips ..." per net and state.
- "qcrit NODE STATE: Q fC | > Qmax (QMAX fC); 1/2 C V = ... fC (C ...)" per storage node and
  state. On a netlist whose devices lack AS, AD, PS or PD (a schematic) the line says "1/2 C V
  not estimated (reason)" and the run goes on, since the figure is no check.
- "wall ... s", the run's own time.

### Failures
The run fails (exit 1, one line "dicelat: FAIL: ..." on stderr) on any ngspice fault or missing
measurement, a Q transition that is not positive, a netlist port set other than the cell's, a
CDL net or storage node missing from the netlist, a storage node off its rail (held phase or
before a hit) or on the same rail in both stored states, a hit at the largest charge that leaves
its net short of VDD/2, and a latch that does not follow D while transparent or does not hold
while opaque.

### Running it
- Under signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set) the bench includes both, takes
  SIGNOFF_VDD and works in $SIGNOFF_DIR.
- Elsewhere: `python -m juxel.benches.dicelat --corner tt [--netlist PATH | --kit] [--dir DIR]`
  writes its own header for the default spec's corner and works in DIR (default
  build/benches/dicelat/CELL/CORNER).
- A corner takes 3 ngspice processes (timing, probe, sweep) and one more per Qcrit bisection step
  while a node is being bisected, at most 8, one thread each.
- Wall time, 2026-12-22, three corners side by side on this shared 8-core machine: 116 to 121 s a
  corner for the schematic of jx_dicelat_1 (the CDL of 18:00, 23 nets, 230 hits, nothing flips;
  at tt the timing deck took 2.7 s, the probe 0.6 s and the sweep 115 s, 0.5 s a hit), and 22
  to 23 s for the extracted sg13g2_dlhq_1 (100 hits, 8 bisection steps, 11 processes).

## Figures after extraction, beside sg13g2_dlhq_1 in the same bench
Both cells after extraction by the project's klayout-pex flow (the kit cell from the kit's GDS
and CDL). Under signoff the bench now runs on Magic's netlist from `signoff extract`; CI's run of
it is in the review table ("Juxel: the project's review table", LR-5). Charges and taus are the
default spec's. A node left between the bands counts as a flip, the rule of bench dfdiceff. Until
2026-12-23 the bench judged by VDD/2 alone, and a node stuck at 0.61 V of 1.2 V counted as held.

Runs: jx_dicelat_1 from `make loop` (build/loop/jx_dicelat_1.json, 2026-12-22, start sizing);
sg13g2_dlhq_1 from `make kit-dicelat` (build/benches/dicelat/kit_CORNER.txt, 2026-12-22). The
signoff run of the same day (bench dicelat, spec:dicelat_seu) gave 0 flips at every corner too.
With the 10 % rule, `python -m juxel.benches.dicelat --corner C` on build/pex/jx_dicelat_1.spice
and `--kit` (2026-12-23, on commit 241ea8a with the rule applied) gave every figure and Qcrit
of the two tables below again.

| corner | cell | flips / hits | D to Q (ps) | GATE to Q (ps) | write energy (fJ) |
|---|---|---|---|---|---|
| tt 1.20 V 25 C | jx_dicelat_1 | 0 / 230 | 746 | 676 | 129 |
| | sg13g2_dlhq_1 | 38 / 100 | 243 | 229 | 49 |
| ss 1.08 V 125 C | jx_dicelat_1 | 0 / 230 | 1101 | 980 | 96 |
| | sg13g2_dlhq_1 | 38 / 100 | 371 | 354 | 39 |
| ff 1.32 V -40 C | jx_dicelat_1 | 0 / 230 | 472 | 418 | 154 |
| | sg13g2_dlhq_1 | 33 / 100 | 165 | 159 | 60 |

### Critical charge per storage node (fC; stored Q = 1 / Q = 0), beside 1/2 C V at tt
Qcrit as in "Benches: ngspice runs and single-node injection"; "> 1000" when none flips.
1/2 C V (C from the extracted netlist's capacitors plus a device estimate) is a comparison only
(design review DR-4): the restoring current, not the node charge, sets Qcrit.

| node | tt | ss | ff | 1/2 C V at tt |
|---|---|---|---|---|
| jx_dicelat_1 X1 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 4.2 |
| jx_dicelat_1 X2 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 7.9 |
| jx_dicelat_1 X3 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 3.9 |
| jx_dicelat_1 X4 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 6.8 |
| sg13g2_dlhq_1 qint | 17.2 / 28.4 | 12.1 / 18.4 | 25.3 / 41.2 | 5.2 |
| sg13g2_dlhq_1 qint_b | 92.6 / 77.3 | 59.5 / 55.4 | 129.7 / 110.2 | 6.9 |

## Verilog model (cells/jx_dicelat_1/jx_dicelat_1.v)
The body follows the Liberty group: latch (IQ,IQN) with enable GATE, data_in D, preset !SET_B,
clear !RESET_B and clear_preset_var1 L.

- An unknown input makes Q unknown only where its two values would give two Qs.
- A timing check's violation (the notifier) makes Q unknown unless preset or clear holds it.
- The $setuphold checks of the specify block drive delayed_D and delayed_GATE, as in the kit's
  latch models. SET_B and RESET_B act undelayed.
- Not modelled: the hardening, since no single-node upset exists at this level.

## Checks, and what is not checked
- Signoff: drc, lvs, pex, lef, original, abutment; spec rows dicelat_seu (max 0 flips, every
  corner) and dicelat_pair_spacing (min 2.0 um); faults dice_broken_interlock (caught by
  spec:dicelat_seu) and dice_nodes_too_close (caught by spec:dicelat_pair_spacing).
- Cross-check qcrit_cv (tests/test_crosscheck.py): the injection source on a bare 10 fF capacitor
  gives dV = Q/C within 5 % with the right sign, both polarities.
- Not checked: hits on the input pins (a SET on D, GATE, SET_B or RESET_B flips this unfiltered
  latch by design; the DF-DICE latch jx_dfdicelat_1 is the cell for that); charge shared between
  two nodes (only the spacing rule stands for it); mismatch.
- The plan's polarity rule (pull-down on a 1, push-up on a 0) drives nets with one diffusion type
  the physically impossible way: the writers' inner nodes p1, p2, zp (p+ only) go to about -35 V,
  n1, n2 (n+ only) to about +24 V, since their junctions are reverse biased. The cell still holds;
  the figure is conservative there, not physical.
- Smaller charges that do not move their net past VDD/2 (a net its driver holds) are counted
  (seu_unmoved: 57, 40, 78 of 230 at tt, ss, ff) and are no failure; every net must move past
  VDD/2 at 1000 fC, else the run fails.
- Liberty, Verilog model and datasheet: "Liberty, Verilog models and datasheets" (signoff logic,
  liberty and arcs pass at tt, ss and ff). Setup and hold there are scalar, at 50 ps edges;
  recovery, removal and pulse widths are not characterised.
- Area and speed: 3.7 times the kit latch's area and about three times its delay; the sizing is
  the hand start point, the loop does not size this cell yet (brief:loop).
