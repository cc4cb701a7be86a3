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
   inside the interlock. That pull-down was the old level rule's, which no strike on a p+ node
   makes ("Figures after extraction", direction of a hit); we have not run this circuit again
   under the diffusion rule.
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
- The SEU rows of both cells held with these widths at tt, ss and ff under the level rule
  (signoff runs on a64b198 and on 6bd2e90). The tables below are of today's layout under the
  diffusion rule ("Figures after extraction").

## Figures after extraction, beside sg13g2_dlhq_1 in the same bench
Bench juxel/benches/dicelat.py (signoff bench dicelat). jx_dicelat_1 on Magic's netlist of `signoff
extract`, the one signoff simulates; sg13g2_dlhq_1 after extraction by the project's klayout-pex
flow from the kit's GDS and CDL. Q loads 10 fF; input edges 100 ps (0-100 %). Write energy:
charge from VDD over one 1 ns GATE pulse that writes a new value, worse of writing 1 and 0,
leakage in the 4.1 ns window included, energy of the ideal input sources not counted.

Injection: double-exponential current (tau 20 / 200 ps), charges 10, 30, 100, 300, 1000 fC, the
latch opaque with D opposite the stored bit (review case 3), every net but VDD, VSS and the input
pins, both stored states. A flip is a storage node more than 10 % of VDD off its rail 5 ns after
the hit. A node left between the bands counts as a flip, since undecided is never a pass
(inject.wrong, the rule of bench dfdiceff).

Direction of a hit (inject.polarities): a strike on an n+ diffusion (an NMOS drain in the
p-substrate) collects electrons and pulls its node down, one on a p+ diffusion (a PMOS drain in
the NWell) collects holes and pushes it up. We read the diffusions of every net from the netlist
the bench simulates.

| net's diffusions | hit |
|---|---|
| n+ only (sg13_lv_nmos sources and drains) | pull-down, at any level |
| p+ only (sg13_lv_pmos sources and drains) | push-up, at any level |
| both | by its level: pull-down above VDD/2, push-up below, both within 5 % of VDD of VDD/2 |
| none (gates only) | by its level, as a net with both |

- jx_dicelat_1 has 7 nets with n+ only (n1, n2, a1, b1, a2, b2, zn), 3 with p+ only (p1, p2, zp)
  and 13 with both (the bench's text line "seu polarity"). 90 of its 230 hits go the other way
  than the level rule sent them: the n+ only nets at 0 V are now pulled down, the p+ only nets at
  VDD pushed up. We counted them from each run's seu_table.txt, against the level rule at the
  same idle level.
- Such a hit drives its net away from VDD/2, past its rail, until the diffusion's junction
  conducts: 0.86 to 1.05 V past the rail at 1000 fC on these runs. It counts as moved when it
  takes the net more than 10 % of VDD past its idle level, and every such hit at 1000 fC must,
  else the run fails (inject.moved).
- We run these hits although their net cannot cross VDD/2. A stack node driven past its rail
  turns on the off device whose source it is, and that writes the DICE node behind it. One node
  written is what the interlock restores, two are not ("A latch with a shared writer stack"
  below). With the fault dice_broken_interlock (MN4 gated by X3) on the schematic at tt, n2
  pulled down from 0 V and p2 pushed up from VDD flip the latch at 300 and 1000 fC, through X3;
  the whole sweep gives 35 flips of 230 (a scratch run on 18646a5, 2026-12-24, not kept).

Runs: `make cells`, `signoff extract signoff/juxel.toml jx_dicelat_1 jx_dfdiceff_1`, then
`.venv/bin/python -m juxel.benches.dicelat --corner C --netlist build/extracted/jx_dicelat_1.spice
--dir build/x/dicelat_C` for tt, ss and ff, 2026-12-24 02:49 to 02:53 UTC, commit 18646a5, one
core, 80 to 92 s a corner. sg13g2_dlhq_1: `.venv/bin/python -m juxel.benches.dicelat --kit
--corner C --dir build/x/kit_dicelat_C`, same commit, 03:02 to 03:04 UTC.

| corner | cell | flips / hits | unmoved | D to Q (ps) | GATE to Q (ps) | write energy (fJ) |
|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | jx_dicelat_1 | 0 / 230 | 49 | 601 | 525 | 108 |
| | sg13g2_dlhq_1 | 35 / 100 | 26 | 243 | 229 | 49 |
| ss 1.08 V 125 C | jx_dicelat_1 | 0 / 230 | 32 | 978 | 828 | 86 |
| | sg13g2_dlhq_1 | 35 / 100 | 22 | 371 | 354 | 39 |
| ff 1.32 V -40 C | jx_dicelat_1 | 0 / 230 | 62 | 388 | 333 | 131 |
| | sg13g2_dlhq_1 | 30 / 100 | 33 | 165 | 159 | 60 |

- Unmoved: hits below 1000 fC that leave their net short of VDD/2 (or, away from VDD/2, within 10 %
  of VDD of its level). A net its driver holds is not upset by a small charge, so these are no
  failure. No 1000 fC hit is unmoved.
- The kit latch has 2 nets with n+ only and 2 with p+ only; 30 of its 100 hits changed direction.
  Under the level rule it flipped 38, 38 and 33 times at tt, ss and ff (`make kit-dicelat`,
  2026-12-22).

### Critical charge per storage node (fC; stored Q = 1 / Q = 0), beside 1/2 C V at tt
Smallest list charge that flips the cell, then 8 bisection steps; "> 1000" when none flips.
1/2 C V (C from the extracted netlist's capacitors plus a device estimate) is a comparison only
(design review DR-4): the restoring current, not the node charge, sets Qcrit. Storage nodes have
both diffusions, so the direction rule leaves their hits as they were. Runs: those of the table
above.

| node | tt | ss | ff | 1/2 C V at tt |
|---|---|---|---|---|
| jx_dicelat_1 X1 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 4.95 |
| jx_dicelat_1 X2 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 7.74 |
| jx_dicelat_1 X3 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 4.38 |
| jx_dicelat_1 X4 | > 1000 / > 1000 | > 1000 / > 1000 | > 1000 / > 1000 | 6.17 |
| sg13g2_dlhq_1 qint | 17.2 / 28.4 | 12.1 / 18.4 | 25.3 / 41.2 | 5.16 |
| sg13g2_dlhq_1 qint_b | 92.6 / 77.3 | 59.5 / 55.4 | 129.7 / 110.2 | 6.92 |

### A latch with a shared writer stack (tests/test_inject.py)
The direction rule decides whether a bench can see a defect in a single-type stack node. We keep a
deliberately defective copy of the latch as a test case (tests/cases/jx_dicelat_1_shared_p1.cdl):
its two writers share one p+ stack node p1, so a strike there reaches X1 and X3 at once. With
Q = 0 (D = 1, Z = 0) p1 idles at VDD. On the schematic at tt:

| rule | hit on p1, Q = 0 | p1's extreme | flipped |
|---|---|---|---|
| level (before) | pull-down, 100 / 300 / 1000 fC | -0.25 / -11.3 / -25.5 V | no / no / no |
| diffusion (now) | push-up, 100 / 300 / 1000 fC | 1.61 / 2.09 / 2.18 V | no / yes / yes |

Pushed up, p1 opens both writer PMOS (gates at VDD) and they write X1 and X3 together. Pulled
down, p1 only reverse-biases its junctions. With Q = 1 the level rule's 1000 fC pull-down took p1
to -29.2 V and flipped the latch, which no strike can do. The push-up with Q = 1 holds (the
writers then drive nodes already at 1).
Runs: a scratch script on the bench's own parts (dicelat.timing for the rails, then
inject.Injector's probe and one process of the three charges in each state, not kept), on
fa12923 at 02:24 UTC (level) and on 18646a5 at 03:06 UTC (diffusion), 2026-12-24.
tests/test_inject.py keeps the 300 fC push-up as a live test that must flip, and the cell as
drawn as its control: the same push-up holds, and n1 (n+ only, 0 V with Q = 1) pulled down at
1000 fC goes to -1.00 V and holds.

## Checks, and what is not checked
- Signoff: drc, lvs, pex, lef, original, abutment; spec rows dicelat_seu (max 0 flips, every
  corner) and dicelat_pair_spacing (min 2.0 um); faults dice_broken_interlock (caught by
  spec:dicelat_seu) and dice_nodes_too_close (caught by spec:dicelat_pair_spacing).
- Cross-check qcrit_cv (tests/test_crosscheck.py): the injection source on a bare 10 fF capacitor
  gives dV = Q/C within 5 % with the right sign, both polarities.
- Not checked: hits on the input pins (a SET on D, GATE, SET_B or RESET_B flips this unfiltered
  latch by design; the DF-DICE latch jx_dfdicelat_1 is the cell for that); charge shared between
  two nodes (only the spacing rule stands for it); mismatch.
- Direction of a hit: by the net's diffusions ("Figures after extraction"). Until 2026-12-24 the
  bench followed the plan's level rule (pull-down on a 1, push-up on a 0), which drove the
  single-type nets the way no strike does, against reverse-biased junctions, to tens of volts
  (p1 of the shared-stack latch to -29.2 V). tests/test_inject.py holds the rule
  (n+ only, p+ only, both above, below and inside the mid band, a net missing from the netlist
  and an unread device line, which fail) and the shared-stack latch above.
- Smaller charges that do not move their net are counted (seu_unmoved) and are no failure. At
  1000 fC every net must move past VDD/2, or, when the hit drives it away from VDD/2, more than
  10 % of VDD past its level; else the run fails.
- Liberty, Verilog model and datasheet: doc/liberty.md (signoff logic, liberty and arcs pass at
  tt, ss and ff). Setup and hold there are scalar, at 50 ps edges; recovery, removal and pulse
  widths are not characterised.
- Area and speed: 3.7 times the kit latch's area and about three times its delay; the sizing is
  the hand start point, the loop does not size this cell yet (brief:loop).
