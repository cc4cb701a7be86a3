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
  whatever GATE is, and the data gate Z = not((D or not SET_B) and RESET_B) writes 1 or 0.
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
generator.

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

## Figures after extraction, beside sg13g2_dlhq_1 in the same bench
Bench juxel/benches/dicelat.py (signoff bench dicelat). Both cells after extraction by the
project's klayout-pex flow (the kit cell from the kit's GDS and CDL). Under signoff the bench
now runs on Magic's netlist from `signoff extract`; CI's run of it is in the design-review table, LR-5. Q loads 10 fF; input edges
100 ps (0-100 %). Write energy: charge from VDD over one 1 ns GATE pulse that writes a new value,
worse of writing 1 and 0, leakage in the 4.1 ns window included, energy of the ideal input sources
not counted. Injection: double-exponential current (tau 20 / 200 ps), charges 10, 30, 100, 300,
1000 fC, pull-down on a net at 1, push-up on a net at 0, the latch opaque with D opposite the
stored bit (review case 3), every net but VDD, VSS and the input pins, both stored states;
a flip is a storage node more than 10 % of VDD off its rail 5 ns after the hit. A node left
between the bands counts as a flip, since undecided is never a pass (inject.wrong, the rule of
bench dfdiceff). Until 2026-12-23 the bench judged by VDD/2 alone, and a node stuck at 0.61 V of
1.2 V counted as held.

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
Smallest list charge that flips the cell, then 8 bisection steps; "> 1000" when none flips.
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
- Liberty, Verilog model and datasheet: doc/liberty.md (signoff logic, liberty and arcs pass at
  tt, ss and ff). Setup and hold there are scalar, at 50 ps edges; recovery, removal and pulse
  widths are not characterised.
- Area and speed: 3.7 times the kit latch's area and about three times its delay; the sizing is
  the hand start point, the loop does not size this cell yet (brief:loop).
