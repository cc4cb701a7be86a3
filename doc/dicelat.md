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
- The SEU rows of both cells held with these widths at tt, ss and ff under the level rule
  (signoff runs on a64b198 and on 6bd2e90). The tables below are of today's layout under the
  diffusion rule ("Figures after extraction").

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
Qcrit as in "Benches: ngspice runs and single-node injection"; "> 1000" when none flips.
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
- Direction of a hit: by the net's diffusions ("Figures after extraction"). Until 2026-12-24 the
  bench followed the plan's level rule (pull-down on a 1, push-up on a 0), which drove the
  single-type nets the way no strike does, against reverse-biased junctions, to tens of volts
  (p1 of the shared-stack latch to -29.2 V). tests/test_inject.py holds the rule
  (n+ only, p+ only, both above, below and inside the mid band, a net missing from the netlist
  and an unread device line, which fail) and the shared-stack latch above.
- Smaller charges that do not move their net are counted (seu_unmoved) and are no failure. At
  1000 fC every net must move past VDD/2, or, when the hit drives it away from VDD/2, more than
  10 % of VDD past its level; else the run fails.
- Liberty, Verilog model and datasheet: "Liberty, Verilog models and datasheets" (signoff logic, liberty and arcs pass at
  tt, ss and ff). Setup and hold there are scalar, at 50 ps edges; recovery, removal and pulse
  widths are not characterised.
- Area and speed: 3.7 times the kit latch's area and about three times its delay; the sizing is
  the hand start point, the loop does not size this cell yet (brief:loop).
