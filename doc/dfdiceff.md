# jx_dfdiceff_1: DF-DICE flip-flop

Function: Q takes D at the rising edge of CLK. SET_B low presets (Q = 1), RESET_B low clears
(Q = 0), whatever CLK is; RESET_B wins when both are low. Every input passes a SET filter first, so
a pulse on any input shorter than the filter's rejection width does nothing. Pins D, CLK, SET_B,
RESET_B (inputs), Q (output), VDD, VSS. Size 115.20 x 3.78 um (240 CoreSites), 435.46 um2 (prBoundary;
signoff CELL.area_um2), 8.28 times sg13g2_dfrbp_1 (52.62 um2; goal dfdiceff_area_over_dfrbp).

## Circuit (cells/jx_dfdiceff_1/jx_dfdiceff_1.cdl, 178 devices, sg13_lv_nmos / sg13_lv_pmos)
- Filters ("Juxel: architecture", section 3, "Dual-output filters inside storage cells"; "The
  DF-DICE storage element for immunity to soft errors", sections III and IV): each of CLK, D,
  SET_B, RESET_B drives one chain of two long-L inverters (l_dly 1.45 um) and two inverting
  C-elements of the input and the chain's output, each with its weak long-L keeper (L 1.00 um) and
  restoring inverter. Outputs C1 C2, D1 D2, S1 S2, R1 R2: output 1 drives half 1 of both DICE
  (the writer into X1, phase 1), output 2 half 2 (the writer into X3, phase 2). A hit on one filter
  net reaches one half only, which the interlock restores. The filter on CLK has the chain
  CLK -> CN1 -> CAD and the C-element nodes CX1 and CX2; the other three take D, S and R in place
  of C.
- Master, transparent while CLK is low: GMi = NAND3(Ci, Si, Ri) and GBMi = not GMi open the
  clocked inverter from ZMi = not((Di or SBNi) and Ri) (SBNi = not Si) into XM1 (i = 1) or XM3
  (i = 2). DICE XM1..XM4 after Calin 1996 ("Redundancy methods in ASICs", "Dual-Interlocked Cell
  (DICE)"), as in jx_dicelat_1, with weak written nodes XM1 and XM3; the stored value is
  XM1 = XM3 = D.
- Slave, transparent while CLK is high: CBi = not Ci, GSi = NAND3(CBi, Si, Ri), GBSi = not GSi
  open the clocked inverter from ZS1 = not((XM1 or SX1) and R1) into XS1 and from
  ZS2 = not((XM3 or SX2) and R2) into XS3. SXi is the SET_B filter's C-element node, which
  rises one gate before Si falls. DICE XS1..XS4; Q = not XS2 (= XS1).
- Preset and clear: Si or Ri low opens all four writers whatever CLK is, and every data gate, the
  slave's too, writes 1 (preset) or 0 (clear); RESET_B wins when both are low.
- Dropped on the way: slave data gates that only invert the master (ZSi = not XM1 / XM3, the
  forced master reaching the slave). Preset opens the slave before the master is forced, so the
  slave took the master's old value: with CLK low, D = 0 and Q = 1, a second SET_B fall pulled Q
  to -0.013 V for 0.86 ns on the klayout-pex extraction (found by `make lib`'s characterisation
  at tt).
- Dropped next: slave data gates on SBNi = not Si. They held on klayout-pex's netlist (Q at
  1.185 V at tt) but not on Magic's, the one signoff judges: the characteriser's run of
  2026-12-23 recorded Q moving 1.00, 0.91 and 0.97 VDD at tt, ss and ff on that second SET_B
  fall (Q at 1 fF). GSi opens the slave one gate after Si falls, while ZSi needed two (SBNi, then
  the complex gate; SBN1 and SBN2 then ran on long Metal3 levels). At tt, after SET_B's 50 % point:
  SX1 rises at 1914 ps, S1 falls at 2148 ps, GS1 rises at 2279 ps, SBN1 at 2358 ps, ZS1 falls
  at 2575 ps; in between the still-high ZSi wrote 0 into XS1 and XS3, and Q fell for 152 ps
  (a one-off deck on Magic's netlist, not kept). Taking SXi, which rises before Si falls, makes
  ZS1 fall at 2258 ps, before GS1 rises at 2390 ps: Q stays at 1.200 / 1.080 / 1.320 V at tt /
  ss / ff with 10 fF on Q (the old gates: 0.692 / 0.723 / 0.790 V), with no device, width or
  energy added. tests/test_characterise.py test_dfdiceff_preset_while_set_holds_q holds it.
  Sizing alone (wn_z 0.50, wp_ph 0.74 um) also held Q (0.975 VDD at the worst corner) but left
  XS2 rising to 0.56 VDD inside the slave, so we did not take it.

### Start sizing (before the loop)
The DICE latches take jx_dicelat_1's start sizing. The filters keep every PMOS at 0.74 um or less,
the widest that leaves the cell its three middle-band Metal1 tracks (jx_setfilt_1's chain PMOS is
1.20 um and its cell has two tracks). The keeper is 0.30 / 1.00 um, five times weaker than the
C-element's NMOS stack. Unlike jx_setfilt_1's, its gate is the filter output, so a heavy load on
that output slows the pass.

### Filter length
With the chain's PMOS at 0.74 um, the chain's falling-then-rising path is the fast one, so a
positive pulse on an input is the one the filter rejects least. l_dly was chosen by a scratch
bisection (10 steps between 300 and 2400 ps, a pulse on CLK judged at C1 within 10 % of its rail)
on the schematic of this CDL at ff and ss, 2026-12-23 (scratch deck, not kept):

| l_dly | ff, positive | ff, negative | ss, positive | ss, negative |
|---|---|---|---|---|
| 1.25 um | 681 ps | 907 ps | 1727 ps | 2064 ps |
| 1.35 um | 768 ps | 1030 ps | 1941 ps | 2330 ps |
| 1.45 um | 858 ps | 1161 ps | 2166 ps | > 2400 ps |
| 1.50 um | 903 ps | 1231 ps | 2281 ps | > 2400 ps |

1.45 um is the least of these that rejects 800 ps (set.width_ps) of both polarities at ff on the
schematic, with 7 % margin; extraction adds wiring capacitance and lengthens it. The price is a
negative pulse of up to about 2.4 ns rejected at ss, i.e. a slower filter than jx_setfilt_1 there
(the cell has no *_pass row; its clock phases are 12.5 ns). On Magic's netlist no filter passes
2400 ps at ss ("Input filters on Magic's netlist" below).

### Filter sizing study (not adopted yet)
The filters of this sizing do not pass 2400 ps at ss on Magic's netlist ("Input filters on
Magic's netlist"). We studied a sizing that does, on a branch. It is not on main yet, because its
layout fails two of the project's tests.

We balanced the polarities first, on the schematic of this CDL with l_dly 1.45 um
(`scripts/filter_sweep.py`, bench dfdiceff --only filters at ff and ss, 2026-12-24 04:10 to
05:10 UTC, 6 cores). Widths in ps:

| sizing | ff least rejection | ss greatest pass | ratio |
|---|---|---|---|
| this sizing | 921 | 2855 | 3.10 |
| keepers L 2.00, keeper NMOS 0.15, C-element NMOS 0.22 | 935 | 2604 | 2.78 |
| as the last, keeper PMOS 0.50 | 977 | 2620 | 2.68 |
| as the last, keeper PMOS 0.74 | 1029 | 2784 | 2.71 |
| keepers L 2.00, keeper NMOS L 3.00 or 4.00, keeper PMOS 0.50 or 0.60 | 977 to 1001 | 2634 to 2738 | 2.70 to 2.74 |
| keepers L 1.00, keeper NMOS 0.15, C-element NMOS 0.22, keeper PMOS 0.25 | 921 | 2597 | 2.82 |
| as the last, keeper PMOS 0.40 | 954 | 2602 | 2.73 |
| as the last, keeper PMOS 0.50 | 977 | 2606 | 2.67 |

- The weaker C-element NMOS and keeper NMOS bring the negative pass at ss down. The stronger
  keeper PMOS slows the positive pulse until both polarities pass alike at ss (2517 and 2548 ps at
  C1 in the last row).
- A longer keeper NMOS changes nothing: the negative pulse is then bound by the chain and the
  C-element's PMOS stack, not by the keeper.
- The last row keeps the keepers at L 1.00 um, so the filters grow no wider.

On Magic's netlist each filter carries a load of its own: with one chain length of 1.45 um and the
last row's widths, the SET_B filter rejected 8 % more than the D filter at ff (1167 against 1078
ps). So each chain got its own length, set in four rounds of layout, `signoff extract` and bench
dfdiceff --only filters at ff and ss. Each round moves the wiring a little, and the filters shift
by a few percent from round to round. The last round (l_dly 1.18, 1.23, 1.11 and 1.16 um for the
CLK, D, SET_B and RESET_B filters, 2026-12-24 05:30 UTC, all three corners):

| corner | least rejection | greatest pass | filter_reject_ok | filter_pass_ok |
|---|---|---|---|---|
| ff | 837 ps (C2 positive) | 998 ps | 1 | 1 |
| tt | 1247 ps | 1441 ps | 1 | 1 |
| ss | 2027 ps | 2337 ps (S1 positive) | 1 | 1 |

- The cell came out 113.76 um wide (115.20 um today), 17.76 um over the 96 um that the slice leaves
  the flip-flop.
- At tt on Magic's netlist the clock energy fell from 309.0 to 292.6 fJ a cycle and clock-to-Q
  from 2251 to 2056 ps (bench dfdiceff --only timing,energy). The Liberty CLK capacitance at tt
  fell from 19.39 to 16.10 fF (`make lib`).
- `make lib` on it printed no hazard, and its ff_clock_filter_bypassed floorplan routed.

Two tests failed on it in a clean CI run, so it stays off main:

- The access check of the LEF (tests/test_access.py) finds no Metal1 access point for SET_B at 35
  of the 84 track offsets. The router's new wiring around the SET_B pin blocks it.
- On the schematic at tt, test_set_clk_pulses_catch_a_bypassed_clock_filter stops: ngspice prints
  "Timestep too small ... trouble with node x1.cad" (the CLK chain's output) and aborts, in the
  intact and the bypassed cell alike. The project's ngspice reader fails such a run.

## Layout (juxel/cells/jx_dfdiceff_1.py on juxel/layout/row.py and juxel/layout/route.py)
A roomy routed row cell like jx_dicelat_1: 26 pieces (four filters, the phase and data gates of
each half, the eight DICE node pieces). Their order and mirroring come from
`python -m juxel.layout.floorplan jx_dfdiceff_1 --seed 4 --iterations 40000`, a simulated
annealing from the pieces in name order. It scores the nets that must cross each column, strap
columns heaviest, and keeps each sensitive pair's drain diffusions at least 2.3 um apart in x.
The result was routed, then fixed in the generator. The order of seed 3 that came before it did
not route once the pins kept their Metal2 windows ("Block pin access", rule 1).

| pieces | devices |
|---|---|
| FC FD FS FR | the four filters, each two islands: the chain, and the two C-elements with their keepers and restoring inverters |
| SN1 SN2 | SBN1, SBN2 inverters |
| PM1 PM2, IM1 IM2 | master phases GMi (NAND3), their inverters GBMi |
| ZM1 ZM2 | master data gates |
| PS1 PS2, IS1 IS2 | slave phases GSi (CBi inverter and NAND3), their inverters GBSi |
| ZS1 ZS2 | slave data gates |
| BM CM EM FM4 | master DICE nodes XM1 (with writer 1), XM2, XM3 (with writer 2), XM4 |
| BS CS ES FS4 | slave DICE nodes XS1, XS2 (with the output inverter), XS3, XS4 |

The sensitive pairs XM1/XM3, XM2/XM4, XS1/XS3 and XS2/XS4 sit in pieces at least one piece apart.

Metal2 and Metal3 keep inside the template's upper_metal band (y 0.355 to 3.425 um), where a
block's power grid drops its via stacks onto the rails. That leaves six levels each (y 0.84 to
2.94 um): one below track 1, the three tracks, two above track 3.

- Metal3 is a routed layer like Metal2, horizontal only, shared by every net and negotiated with
  it: two nets may use one level where their runs keep 0.50 um apart (centre to centre).
- A net rises by a Via2 on any of its Metal2 nodes but over a series diffusion. Each Via2 has a
  0.29 x 0.20 um pad on Metal2 and Metal3 (Vn.c, Vn.c1).
- No path puts a Via2 straight on a Via1, nor on a Metal2 step down a level and back (that piece
  is 0.142 um2, short of Mn.d).
- A strap column thus passes twelve nets: tests/test_route.py routes 12 across one and fails 13.

The floorplan before the band (eight Metal2 levels, and one whole-cell Metal3 level for each of
C1, C2, S1, S2, R1, R2, SBN1, SBN2) had up to 12 nets across a strap column and did not route in
six levels each. The new one has at most 10.

Two router changes came with it:

- Series gates sit 0.48 um apart, not 0.47 um. Both may then carry a contact pad (0.30 um of
  GatPoly) on one track with Gat.b kept; the new routing put two such pads 0.17 um apart.
- A lone gate contact on the middle track with no free neighbour widens to a 0.35 x 0.26 um
  landing (M1.d) where no other net's Metal1 sits on its track within 0.50 um. Neither cell
  needs it today; other orders of the search did.

In the LEF (lef/jx_dfdiceff_1.lef) each pin's PORT holds its net's own metal and cuts, and the
rest is under OBS. Every pin has an access point at each 5 nm track offset (juxel.views.access).
The block of `make block` routes eight of these flip-flops clean ("Block pin access", "The
block").

Width: 115.20 um, 4.8 um more than the slice pitch (slice.pitch_um 110.4). The flip-flop alone
does not leave room for the toggle and carry gates of jx_cntslice_1 in that pitch; the four
filters take about 50 um of it (12.48 um each as pieces).

Run: `make cells` and the signoff run of 2026-12-23 on the tree of 6bd2e90 (the pins' Metal2
windows, floorplan seed 4).

| figure | value |
|---|---|
| width | 115.20 um |
| router passes | 64 of 150 |
| signoff drc | no violation (the kit's KLayout deck) |
| signoff lvs | 178 devices and 7 ports match, port order as the LEF's |
| signoff pex | 198.5 fF of wiring, 6.5 % more than the seed 3 floorplan in the band |
| signoff abutment | no violation |
| signoff spec dfdiceff_set_midphase | 0 wrong |

### Spacing of the sensitive pairs (juxel.hardening; rule 2.0 um, drain diffusion edge to edge)
Run: `python -m juxel.hardening jx_dfdiceff_1` on 2026-12-23 at 6bd2e90 (also signoff bench
hardening_ff, row dfdiceff_pair_spacing).

| pair | distance |
|---|---|
| XM1 / XM3 | 5.405 um |
| XM2 / XM4 | 5.475 um |
| XS1 / XS3 | 5.405 um |
| XS2 / XS4 | 4.760 um |

The bench, Qcrit and Liberty figures below were taken on the layout before the band (signoff
`--only drc,lvs,pex,lef,original,abutment` on 2026-12-23, 02:57 UTC); its
extra wiring will move them until the next `make lib` and bench runs. The SEU sweep of
"Single-node injection on Magic's netlist" is of today's layout.

## Verilog model (cells/jx_dfdiceff_1/jx_dfdiceff_1.v)
The body follows the Liberty group: ff (IQ,IQN) with clocked_on CLK, next_state D, preset
!SET_B, clear !RESET_B and clear_preset_var1 L.

- Q takes delayed_D when delayed_CLK goes from 0 to 1 and holds otherwise. A CLK edge from or to
  x or z, possibly rising, keeps Q only where Q already equals D, else Q is unknown.
- SET_B and RESET_B act undelayed, whatever CLK is, and RESET_B wins when both are low. Q keeps
  the value preset or clear gave it when they are released, so releasing RESET_B under SET_B low
  lets the preset through.
- An unknown input makes Q unknown only where its two values would give two Qs. A timing check's
  violation (the notifier) makes Q unknown unless preset or clear holds it.
- The $setuphold checks of the specify block drive delayed_D and delayed_CLK, as in the kit's
  flip-flop models. There is no recovery or removal check.
- Not modelled: the hardening (no single-node upset exists at this level) and the input filters'
  rejection of short pulses (no minimum pulse width is in the Liberty).

## Write at the slow corner from -40 C to 125 C (bench cold)
The DICE latches of the flip-flop take jx_dicelat_1's written-node widths ("jx_dicelat_1: DICE
latch with preset and clear", "Write at the slow corner from -40 C to 125 C"). Bench cold runs the
clean run of bench dfdiceff at the spec's clock at each temperature (ss, 1.08 V) and takes CLK
rising to Q, the worse edge; a flip-flop that does not capture fails the run.

| CLK to Q (ps) | -40 C | -25 C | -10 C | 25 C | 125 C | -40 C over 125 C |
|---|---|---|---|---|---|---|
| jx_dfdiceff_1 | 3018.2 | 3075.3 | 3136.9 | 3288.6 | 3754.7 | 0.804 |
| sg13g2_dfrbp_1 | 392.3 | 392.1 | 391.8 | 389.8 | 376.6 | 1.042 |

Runs: jx_dfdiceff_1 by `python -m juxel.benches.cold --netlists build/extracted` on 2026-12-23 at
6bd2e90 (Magic's netlist; the signoff run there gave the same ratio);
sg13g2_dfrbp_1 by `python -m juxel.benches.cold --kit` on 2026-12-23 at 35e5800.

- The CLK filter's long-L chain dominates the delay and is faster cold, so the ratio is below 1.
- With wn_xw at 0.30 um (Magic's netlist of 241ea8a) the flip-flop did not capture at -40 C, and
  took 8262 ps at -25 C against 3813 ps at 125 C (scratch decks). tests/test_cold.py keeps the
  failing case on the schematic.

## Bench dfdiceff
Bench dfdiceff (juxel.benches.dfdiceff; signoff benches dfdiceff and dfdiceff_mid) runs one
corner. It hits every net of jx_dfdiceff_1 with charge, pulses its inputs with SETs and takes
clock-to-Q and energy. `--kit` runs the same bench on the kit flip-flop sg13g2_dfrbp_1 for
comparison. It uses the shared injection source and Qcrit search of "Benches: ngspice runs and
single-node injection".

| cell | pins | master storage nodes | slave storage nodes |
|---|---|---|---|
| jx_dfdiceff_1 | D CLK SET_B RESET_B Q VDD VSS | XM1..XM4, transparent while CLK is low | XS1..XS4, transparent while CLK is high |
| sg13g2_dfrbp_1 | Q Q_N CLK D RESET_B VDD VSS | net6, net4 (from the kit's CDL) | net5, net2 |

- We read which rail each storage node holds from the clean run, never assume it. Each node must
  sit within RAIL_BAND (10 % of VDD) of a rail, on the other rail in the other state, and the
  slave's rails must be the same in both clock phases, else the run fails.
- Storage nodes go by the netlist's spelling, matched without case: Magic writes xm1, klayout-pex
  keeps the CDL's XM1. The text lines name them as the netlist does.
- The kit cell has RESET_B but no SET_B, so its SET_B pulses are skipped and a text line says so.
  We judge it after extraction: build/kit/pex/sg13g2_dfrbp_1.spice, which juxel.extract makes from
  the kit's GDS and CDL when it is missing or `--extract` is given.

### Conditions
- VDD comes from the corner. The pulse width W is set.width_ps and the clock period T is 1 /
  clock.rate_mhz (H = T / 2), from SIGNOFF_SET_WIDTH_PS and SIGNOFF_CLOCK_RATE_MHZ under signoff,
  else from spec/default.yaml. A value that is not a finite number above 0 fails the run.
- Inputs come from ideal sources. Every edge is a straight ramp of EDGE (100 ps, 0-100 %) centred
  on its 50 % time. SET_B and RESET_B sit at VDD but for their pulses. Q is loaded by CLOAD
  (10 fF); Q_N of the kit cell is unloaded.
- A pulse of width W has its 50 % points W apart. A positive pulse forces its pin high (the pin
  takes the greater of its own waveform and the pulse), a negative one low (the lesser). A SET
  pulls a line one way only and does nothing where the line already is.
- A judged node is right within RAIL_BAND of its expected rail and wrong otherwise, also between
  the bands, since undecided is never a pass.

### Clean run
The bench always makes the clean run first.

- CLK is low at 0 and rises at r_k = k T + H, k = 0..4. Cycle k runs from one CLK fall to the
  next, [k T, (k+1) T). D changes at k T + 1 ns and is 0 1 1 0 0 in cycles 0 to 4.
- The transient runs to 5 T with steps of at most CLEAN_STEP, 10 ps. Against 5 ps on the
  schematic of the CDL of 2026-12-22 23:54 at tt, energies were within 1.2 % and clock-to-Q
  within 1 ps; 20 ps was 7 % off.
- Q must be right at r_k - 0.1 ns (the value captured before, k >= 1) and at (k + 1) T - 0.1 ns
  (the one just captured), else the run fails ("does not capture").
- Rails are read with CLK high (master and slave) at 2 T - 0.2 ns for Q = 1 and 4 T - 0.2 ns for
  Q = 0, and with CLK low (the slave, D opposite and the master following it) at r_1 - 0.2 ns for
  Q = 0 and r_3 - 0.2 ns for Q = 1.

| figure | what |
|---|---|
| clk_q_rise_ps, clk_q_fall_ps | CLK 50 % at the pin to Q 50 %, at r_1 (Q rising) and r_3 (Q falling), D set 11.5 ns before; not positive fails |
| clk_q_ps | the worse of the two |
| write1_energy_fj, clock1_energy_fj, write0_energy_fj, clock0_energy_fj | energy of the whole cycles 1 (Q 0 -> 1), 2 (D = Q = 1), 3 (Q 1 -> 0) and 4 (D = Q = 0) |
| write_energy_fj, clock_energy_fj | the greater of write1 and write0, of clock1 and clock0 |

- A cycle's energy is VDD times the charge out of the VDD source plus VDD times the positive
  charge the CLK source delivers into CLK (design review, case 4), leakage included.
- The D source is not counted. A text line gives its VDD x positive charge per cycle for
  comparison.

### Sessions
- The SEU, SET and mid-phase runs are ngspice sessions of at most CHUNK (200) runs, one per
  condition (clock phase, stored value, D).
- A session is one deck with .ic on the storage nodes that hold in that phase, at their rails,
  and .nodeset of every hit net at its level in that condition's probe. The probe is a run from
  .ic to 1 ns, one process a phase.
- Each run is its own transient from the operating point (tran step TSTEP 100 ps, largest step
  TMAX 500 ps). Its waveforms and hit source are put in by alter and taken out after, so no run
  sees another.
- Cross-check, one run of 2026-12-23 at tt on the schematic netlist of the CDL of 2026-12-22
  23:54: 80 hits on XM1, C1, cxp1 and GM2 in both phases and states, against the shared
  injector (one process of alterparam and reset, steps of 20 ps, hit at 1 ns). The moved and
  flipped verdicts were the same, extremes within 22.7 mV, judged levels within 4.6 mV, in 38.5 s
  against 174.6 s.

### SEU
- Every net of the subcircuit but VDD, VSS and the input pins is hit: Q, every filter, phase and
  series node too. Every charge, both stored states, D held opposite the stored value (design
  review, case 3), in both clock phases.
- CLK high: master opaque, XM1..XM4, XS1..XS4 and Q judged. CLK low: slave opaque, master
  following D, XS1..XS4 and Q judged.
- Polarity follows the net's diffusions as in the shared injection ("Benches: ngspice runs and single-node injection", "Judging a hit").
- Each run reads the level before the hit at T_PRE (0.29 ns), hits at T_HIT (0.3 ns) and judges
  5 ns after the hit. Before the hit every judged node must be right and the hit net within
  PROBE_BAND (5 % of VDD) of its probe level, else the run fails.

| figure | what |
|---|---|
| seu_flips | hits after which a judged node is wrong 5 ns after the hit |
| seu_unmoved | hits below the largest charge that did not move their net (the shared injection's rule) |
| seu_hits | hits simulated |

A hit at the largest charge that did not move its net fails the run, naming the net. The text line
per net, phase, state and polarity ("seu NET clk-high Q=1 idle V pull-down: extreme ... V at ...
fC; flips ...") is also written to seu_table.txt in the run folder.

### SET
- Pulses of W at 9 offsets around a rising CLK edge: the pulse's centre minus the edge's 50 %
  time, from -2 to +2 ns by 0.5 ns. Kinds: CLK up and down, D up and down, SET_B down, RESET_B
  down.
- Per kind, the edge writes d: CLK up 1, CLK down 0, D up 0, D down 1, SET_B down 0, RESET_B
  down 1. The flip-flop stores not d before the edge.
- D is d for the whole run, but for the CLK kinds it is not d until SET_LEAD (0.5 ns, 2.4 ns
  before the edge at W = 800 ps). With D held at d, a CLK pulse that got through could only
  capture d early or again, and Q could not end wrong. With D late, a pulse that merges with the
  edge and gets through captures not d early. A capture after the edge still takes d, so clk_down
  runs cannot count a wrong Q.
- Each run starts from the operating point with CLK low, D at its start value and the slave at
  not d (checked at 0.3 ns). The earliest pulse starts at 0.5 ns, CLK rises at t_e = 2.5 ns +
  W/2, and Q is judged at t_e + 2 ns + W/2 + 5 ns, 5 ns after the latest pulse ends, the same
  time for every offset.
- Two clean runs (no pulse) for each d in the same session, D held and D late, give the expected
  Q. Each must be right for d, else the run fails. A pulse run is judged against the clean run
  with its D.
- set_flips counts pulse runs with a wrong Q, set_runs the pulse runs. A text line per kind reads
  "set KIND d=D: Q ... V at offsets ... ns; wrong ...", the CLK kinds with "(D = ... until
  0.50 ns)" after d.

### Mid-phase SET (design review, case 1)
- From the operating point of a phase with the stored value S and D = not S, S = 1 and 0: 4 runs.
- CLK high phase [0, H): master and slave at S by .ic, a low-going pulse of W centred at H/2, CLK
  falls at H and rises at T, Q judged at T - 0.1 ns.
- CLK low phase [0, H): the slave at S by .ic, the master following D, a high-going pulse
  centred at H/2, CLK rises at H, Q judged at H - 0.1 ns.
- The judged nodes must be right 0.5 ns before the pulse starts.
- A clock that reaches a DICE unfiltered makes its opaque latch take D for W, and Q flips.
- Figures: set_mid_flips and set_mid_runs.

### Qcrit and filters
- Qcrit per storage node and stored value: the node is hit in its latch's opaque phase (master
  with CLK high, slave with CLK low) and judged as in the sweep. Text lines "qcrit NODE STATE
  (PHASE): ..." as bench dicelat's, with 1/2 C V beside.
- Part filters (figure filter_runs and the widths of "Input filters on Magic's netlist" below)
  pulses each filter's pin from the operating point. The kit cell has no filters, and a text
  line says so.

### Processes and failures
- Per corner: the clean run, 2 probes, 12 SEU sessions (4 conditions, 3 of at most CHUNK runs
  each), 2 SET and 4 mid-phase sessions, and per Qcrit bisection step one session per condition
  still open (none when nothing flips at the list charges).
- Wall time, 2026-12-23, up to three runs side by side on this shared 8-core machine, one thread
  each (each run prints its own "wall" line): the klayout-pex netlist of 00:29 (170 devices, 825
  capacitors, 85 nets, 1700 hits) took 492 to 562 s a corner on one core (SEU 413 to 472 s, 0.24
  to 0.28 s a hit) and 235 s at tt with `--jobs 3`, with the same figures. The schematic netlist
  of the CDL of 2026-12-22 23:54 (216 devices, 89 nets, 1780 hits) took 477 to 534 s. The runs
  below give their own times.
- The run fails (exit 1, one line "dfdiceff: FAIL: ..." on stderr) on any ngspice fault or
  missing or non-finite measurement, a netlist port set other than the cell's, a CDL net or
  storage node missing from the netlist, a storage node off its rail or on one rail in both
  states, a clean run that does not capture, a clock-to-Q that is not positive, a judged node
  wrong or a hit net off its probe level before a hit or pulse, a hit at the largest charge that
  leaves its net short of VDD/2, a spec value that is not a number above 0, and a pulse plan
  that does not fit the clock phases.

### Running it
- Under signoff ($SIGNOFF_HEADER and $SIGNOFF_NETLIST set) the bench includes both, takes
  SIGNOFF_VDD and works in $SIGNOFF_DIR.
- Elsewhere: `python -m juxel.benches.dfdiceff --corner tt [--netlist PATH | --kit] [--dir DIR]
  [--only seu,set,mid,timing,energy,qcrit,filters] [--jobs N]` writes its own header for the
  default spec's corner and works in DIR (default build/benches/dfdiceff/CELL/CORNER).
- `--only` picks the figures made and printed. The clean run is always made (rails and the
  capture check), and qcrit without seu simulates the list charges too. `--jobs` runs up to N
  sessions side by side (default 1, one thread each).
- Output: bare "name = number" figure lines, which signoff names dfdiceff.NAME, and text lines of
  any other form, with a "wall ... s" line per part and for the corner.

## Figures after extraction, beside sg13g2_dfrbp_1 in the same bench
Both cells after extraction by the project's klayout-pex flow (the kit cell from the kit's GDS
and CDL), at the default spec: clock at 40 MHz (25 ns), charges and taus of the default list, W
800 ps. The table's SET column was made with D held on the CLK pulses; the later runs with D late
are in the bullets below.

Runs: jx_dfdiceff_1 `python -m juxel.benches.dfdiceff --corner C --dir
build/benches/dfdiceff/cell2_C` on build/pex/jx_dfdiceff_1.spice of 2026-12-23 02:44 UTC (the
layout before the band), 821 to 857 s a corner on one core beside `make lib`; sg13g2_dfrbp_1
`make kit-dfdiceff` (build/benches/dfdiceff/kit_C.txt, 01:11 UTC), 45 s a corner.

| corner | cell | SET flips / runs | mid-phase flips / runs | clock-to-Q rise / fall (ps) | clock energy (fJ) | write energy (fJ) |
|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | jx_dfdiceff_1 | 0 / 54 | 0 / 4 | 2429 / 2150 | 277.2 | 533.3 |
| | sg13g2_dfrbp_1 | 10 / 45 | 4 / 4 | 247.8 / 230.7 | 32.9 | 78.8 |
| ss 1.08 V 125 C | jx_dfdiceff_1 | 0 / 54 | 0 / 4 | 3930 / 3588 | 215.2 | 401.4 |
| | sg13g2_dfrbp_1 | 10 / 45 | 4 / 4 | 376.6 / 356.8 | 25.5 | 62.9 |
| ff 1.32 V -40 C | jx_dfdiceff_1 | 0 / 54 | 0 / 4 | 1592 / 1438 | 351.8 | 657.6 |
| | sg13g2_dfrbp_1 | 7 / 45 | 4 / 4 | 168.5 / 161.0 | 39.7 | 97.0 |

The SEU figures of these runs came from the earlier layout and the level rule for the direction
of a hit; today's are in "Single-node injection on Magic's netlist" below.

- Spec rows: dfdiceff_set and dfdiceff_set_midphase (max 0 flips) are met at every corner. dfdiceff_clk_q_tt (max 1200 ps at tt, a stretch row) is not met: 2429 ps. It stays in
  signoff/pending with the figure. Most of it is the CLK filter (jx_setfilt_1, with a shorter
  chain, takes 1.5 ns from A to Y at tt), and the extraction adds about 0.5 ns to the schematic's
  1887 ps (a partial run of the same bench on the schematic of the CDL with inverting slave data
  gates; 148.1 fF of wiring).
- The kit cell's SET flips: D pulses at -0.5 and 0 ns (0 ns only at ff) and RESET_B pulses from
  -0.5 ns on; CLK pulses at the edge do not flip it, mid-phase CLK pulses do (4 of 4).
- SET with D late on the CLK pulses: `python -m juxel.benches.dfdiceff --corner C --only set`
  on 2026-12-23 (branch i14-bench on 241ea8a) on build/pex/jx_dfdiceff_1.spice, on Magic's
  netlist of `signoff extract` and with `--kit`. jx_dfdiceff_1 gives 0 of 54 at tt, ss and ff on
  both netlists. sg13g2_dfrbp_1 gives the counts of the table again, its CLK pulses still 0.
- The same CLK runs on the schematic with the CLK filter bypassed (tests/test_dfdiceff.py, tt):
  clk_up at -0.5 ns is wrong, 1 of the 18 CLK runs, where D held gave 0 of 18. A scratch run of
  the same day (not kept) gave 0 of 18 at ff. At ss the clean run with D late does not capture,
  because the bypassed cell needs D more than 2.4 ns before the edge, so the bench fails there.
- clk_down pulses still cannot leave a wrong Q, since a capture after the edge takes D's new
  value again. A D that leaves that value 0.5 ns after the edge would show them, but then the
  intact schematic counts 3 of 9 clk_down runs at tt (same scratch run): the filter drops the
  short high stretch between edge and pulse, and the late edge captures the changed D. We left
  that open.
- The kit bench's clock-to-Q reads 6 to 9 % above the kit's own Liberty table at its 60 ps
  (20-80 %) slew and 10 fF (tt: 247.8 / 230.7 ps against 233.6 / 213.0 ps).

### On Magic's netlist, the one signoff judges
The figures above are of the klayout-pex netlist. Since signoff simulates the netlist of `signoff
extract` (Magic), we ran the bench there too: `signoff sim signoff/juxel.toml dfdiceff --corner
tt,ss,ff` and `dfdiceff_mid`, 2026-12-23, on the cell with SXi slave data gates (as committed)
and, for comparison, with the earlier SBNi gates. Qcrit is above 1000 fC on all 16 node-states at
every corner for both.

| corner | slave data gates | SET flips / runs | mid-phase flips / runs | clock-to-Q rise / fall (ps) | clock (fJ) | write (fJ) |
|---|---|---|---|---|---|---|
| tt | SXi | 0 / 54 | 0 / 4 | 2344.5 / 2097.5 | 274.74 | 545.96 |
| tt | SBNi | 0 / 54 | 0 / 4 | 2396.0 / 2064.0 | 281.51 | 561.13 |
| ss | SXi | 0 / 54 | 0 / 4 | 3812.6 / 3521.2 | 215.03 | 413.00 |
| ss | SBNi | 0 / 54 | 0 / 4 | 3892.4 / 3466.6 | 220.38 | 424.56 |
| ff | SXi | 0 / 54 | 0 / 4 | 1524.3 / 1391.5 | 347.30 | 667.33 |
| ff | SBNi | 0 / 54 | 0 / 4 | 1553.6 / 1370.2 | 355.73 | 685.66 |

Their SEU sweeps (0 of 1780 flips for both gates at every corner) used the level rule; today's
layout under the diffusion rule is in the next section.

- signoff drc, lvs, abutment, lef and original passed on the SXi cell (178 devices, 7 ports,
  57 junctions); its least pair spacing was 4.435 um (XM2/XM4).
- The fault ff_clock_filter_bypassed was regenerated for the band's floorplan (FC leaves it, no
  other piece moves); on a copy built at 0220b45, `python -m juxel.benches.dfdiceff --corner tt
  --only mid` on its klayout-pex netlist gave 4 of 4 wrong.
- tests/test_dfdiceff.py runs the mid-phase pulses on the schematic at tt both ways: bypassed
  4 of 4 wrong, intact 0 of 4.

## Single-node injection on Magic's netlist (bench dfdiceff, part seu)
Injection as above: inject's double-exponential current (tau 20 / 200 ps), charges 10, 30, 100,
300, 1000 fC, every net but VDD, VSS and the input pins, both stored states, both clock phases,
D opposite the stored bit. A flip is a judged node off its rail by more than 10 % of VDD 5 ns
after the hit.

The direction of a hit follows the net's diffusions, read from the simulated netlist
(inject.polarities; "jx_dicelat_1: DICE latch with preset and clear", section "Figures after
extraction, beside sg13g2_dlhq_1 in the same bench", gives the rule and why). A
net with n+ only is pulled down and one with p+ only pushed up at any level; a net with both goes
by its level (pull-down above VDD/2, push-up below, both within 5 % of VDD of VDD/2). Until
2026-12-24 every net went by its level.

- jx_dfdiceff_1 has 24 nets with n+ only, 16 with p+ only and 49 with both (the bench's text
  line "seu polarity"). 680 of its 1780 hits a corner changed direction: n+ only nets at 0 V now
  pulled down, p+ only nets at VDD pushed up. We counted them from each run's seu_table.txt,
  against the level rule at the same idle level.
- Those hits drive their net away from VDD/2, past its rail, 0.86 to 1.11 V at 1000 fC on these
  runs. Such a hit counts as moved when it takes its net more than 10 % of VDD past its level,
  and at 1000 fC every one must, else the run fails.

Runs: `make cells`, `signoff extract signoff/juxel.toml jx_dicelat_1 jx_dfdiceff_1`, then
`.venv/bin/python -m juxel.benches.dfdiceff --only seu --corner C --netlist
build/extracted/jx_dfdiceff_1.spice --dir build/x/dfdiceff_C --jobs 3` for tt, ss and ff,
2026-12-24 02:53 to 03:00 UTC, commit 18646a5, 141 to 149 s a corner on three cores.
sg13g2_dfrbp_1: `.venv/bin/python -m juxel.benches.dfdiceff --kit --only seu,qcrit --corner C
--dir build/x/kit_dfdiceff_C --jobs 3`, same commit, 03:03 to 03:05 UTC.

| corner | cell | flips / hits | unmoved | hits that changed direction |
|---|---|---|---|---|
| tt 1.20 V 25 C | jx_dfdiceff_1 | 0 / 1780 | 409 | 680 |
| | sg13g2_dfrbp_1 | 76 / 340 | 83 | 120 |
| ss 1.08 V 125 C | jx_dfdiceff_1 | 0 / 1780 | 284 | 680 |
| | sg13g2_dfrbp_1 | 81 / 340 | 79 | 120 |
| ff 1.32 V -40 C | jx_dfdiceff_1 | 0 / 1780 | 483 | 680 |
| | sg13g2_dfrbp_1 | 62 / 340 | 109 | 120 |

- Unmoved: hits below 1000 fC that leave their net short of VDD/2 (away from VDD/2: within 10 %
  of VDD of its level), a net its driver holds. No 1000 fC hit is unmoved.
- The kit flip-flop flipped 84, 89 and 70 times under the level rule (the klayout-pex runs of
  2026-12-23 above). Its Qcrit figures below came out the same on these runs, since storage
  nodes have both diffusions and keep their direction.
- 0 flips at every corner, the limit of spec row dfdiceff_seu (max 0 flips). Signoff itself
  was not run on this change.

### Critical charge per storage node (bench dfdiceff; the smallest charge of the list, then 8 bisection steps)
Each node in its opaque phase (master nodes with CLK high, slave nodes with CLK low), both stored
states. jx_dfdiceff_1 (the layout before the band; not run again): every one of its 16
node-state pairs is above the list's largest charge at every corner ("> Qmax (1000 fC)"); 1/2 C V, printed beside it as a comparison only, is 3.7 to 8.7 fC.
Energy of the cell's D input, not counted above: 24 to 43 fJ in a write cycle (bench text line).
sg13g2_dfrbp_1 (nodes of its CDL; the lesser of the two stored states):

| corner | net6 (master) | net4 (master) | net5 (slave) | net2 (slave) |
|---|---|---|---|---|
| tt | 18.4 fC | 81.1 fC | 23.2 fC | 27.6 fC |
| ss | 13.1 fC | 60.9 fC | 17.0 fC | 17.3 fC |
| ff | 26.7 fC | 113.3 fC | 32.7 fC | 39.8 fC |

## Input filters on Magic's netlist (bench dfdiceff, part filters)
For each filter output we measure two widths of a pulse on the filter's pin, positive and
negative: the rejection width, the widest pulse that leaves the output within 10 % of VDD of its
rail, and the pass width, the narrowest pulse that takes it within 10 % of VDD of the other rail.
Each is a bisection of 11 steps between 0 and 4800 ps, twice the 2400 ps pass pulse
(set.pass_factor x set.width_ps), so a slow width is a measured number; its first step is the pass
pulse itself. A width that no pulse up to 4800 ps reaches is printed as "> 4800 ps", never as a
figure, and fails the pass. The other pins sit at CLK = D = 0 and SET_B = RESET_B = VDD, the
pulsed pin at the rail its pulse leaves, the latches at their held rails; edges 100 ps, Q loaded
by 10 fF, time step at most 20 ps.

Run: `signoff extract signoff/juxel.toml jx_dfdiceff_1` (build/extracted/jx_dfdiceff_1.spice),
then `python -m juxel.benches.dfdiceff --corner C --netlist build/extracted/jx_dfdiceff_1.spice
--only filters --jobs 2 --dir build/benches/dfdiceff/filters_C` for ss, ff and tt, 2026-12-23
12:59 to 13:11 UTC, commit 16619c9. Each corner took 216 to 308 s on two cores (165 to 189 runs
in 96 ngspice sessions). Widths in ps, rejection / pass:

| output | tt positive | tt negative | ss positive | ss negative | ff positive | ff negative |
|---|---|---|---|---|---|---|
| C1 | 1484 / 1526 | 1936 / 2023 | 2496 / 2564 | 3014 / 3143 | 1003 / 1034 | 1338 / 1397 |
| C2 | 1484 / 1526 | 1938 / 2025 | 2498 / 2564 | 3016 / 3145 | 1003 / 1034 | 1341 / 1399 |
| D1 | 1502 / 1542 | 1950 / 2018 | 2529 / 2592 | 3038 / 3143 | 1015 / 1043 | 1350 / 1395 |
| D2 | 1509 / 1554 | 1959 / 2039 | 2543 / 2611 | 3054 / 3173 | 1020 / 1050 | 1355 / 1409 |
| S1 | 1641 / 1692 | 2095 / 2222 | 2759 / 2841 | 3272 / 3459 | 1104 / 1141 | 1437 / 1526 |
| S2 | 1671 / 1718 | 2123 / 2264 | 2808 / 2883 | 3316 / 3523 | 1125 / 1160 | 1455 / 1554 |
| R1 | 1495 / 1542 | 1943 / 2053 | 2512 / 2585 | 3021 / 3183 | 1010 / 1045 | 1343 / 1418 |
| R2 | 1488 / 1535 | 1931 / 2034 | 2501 / 2576 | 3007 / 3157 | 1005 / 1041 | 1336 / 1404 |

We ran ss again on today's layout, with the pins' Metal2 windows and the seed 4 floorplan. The
command was `--corner ss ... --dir build/benches/filters_ss` on Magic's netlist of 6bd2e90,
2026-12-23 20:05 to 20:13 UTC, one session at a time, 455 s. Rejection / pass, ps:

| output | ss positive | ss negative |
|---|---|---|
| C1 | 2562 / 2627 | 3080 / 3206 |
| C2 | 2548 / 2613 | 3061 / 3183 |
| D1 | 2473 / 2536 | 2993 / 3108 |
| D2 | 2459 / 2524 | 2970 / 3082 |
| S1 | 2740 / 2822 | 3281 / 3466 |
| S2 | 2726 / 2803 | 3258 / 3429 |
| R1 | 2583 / 2660 | 3115 / 3298 |
| R2 | 2566 / 2639 | 3094 / 3253 |

The least rejection there is 2458.6 ps and filter_pass_ok is still 0. The tt and ff columns of
the first table were not run again.

- Rejection, judged on the lesser width: every output rejects 800 ps of both polarities at every
  corner (filter_reject_ok = 1). The least rejection is C1 and C2 positive at ff, 25 % above
  set.width_ps and 17 % above the schematic's figure at the same l_dly ("Filter length").
- Pass, judged on the greater width: filter_pass_ok is 1 at tt and ff and 0 at ss, where no
  output passes 2400 ps in either polarity. These are listed misses, one strict xfail per filter
  (tests/test_filters.py, test_live_filter_passes_2400_ps_at_ss). Their fix goes into the
  slice's filters (next issues), not into a shorter pass pulse.
- A negative pulse is the slower one on every output, and SET_B's filter is the slowest of the
  four at every corner.
- The greatest pass width at ss over the least rejection width at ff is 3.5, where the two
  judgements together allow 3.0 (2400 / 800 ps). A change of l_dly alone is not expected to
  close that: in the schematic sweep ("Filter length") the ss negative over the ff positive
  rejection stayed at 3.0 from 1.25 to 1.35 um.
- No spec row reads these figures yet (dfdiceff.filter_reject_ps, filter_pass_ps,
  filter_reject_ok, filter_pass_ok and the per-output widths above); signoff's dfdiceff bench
  does not run this part.

## Liberty figures (lib/juxel_CORNER.lib, `make lib`'s characteriser)
The table below is of the layout before the band. The datasheet of jx_dfdiceff_1 holds
the figures of today's lib/.

Run: `make lib` on the netlists of `signoff extract` (Magic), 2026-12-23 10:05 UTC, the cell
with SXi slave data gates; CI's stage lib makes the same files again and [[rebuilt]] holds
lib/ to them. At slew 0.3294 ns and load 0.0234 pF; setup and hold scalar (50 ps edges), D
rising / falling:

| corner | CLK -> Q rise / fall | setup | hold | SET_B -> Q | RESET_B -> Q | leakage | CLK capacitance |
|---|---|---|---|---|---|---|---|
| tt | 2459 / 2221 ps | 606 / 737 ps | -602 / -731 ps | 3149 ps | 2754 ps | 4827 pW | 19.41 fF |
| ss | 3949 / 3678 ps | 835 / 1018 ps | -829 / -1006 ps | 4859 ps | 4332 ps | 15969 pW | 18.23 fF |
| ff | 1621 / 1493 ps | 354 / 510 ps | -351 / -507 ps | 2103 ps | 1881 ps | 12480 pW | 20.90 fF |

The kit's sg13g2_dfrbp_1 at the same point is in the kit column of jx_dfdiceff_1's datasheet.
Cost: 347 / 338 / 352 core-seconds at tt / ss / ff for this cell, 18.9 core-minutes and 2.5 min
wall for the three cells on 8 workers ("Liberty, Verilog models and datasheets", "Runs").

Cross-check (tests/test_crosscheck_dfdiceff.py, second simulation): the bench's clock-to-Q and
clock energy at tt on Magic's netlist (tests/cases/dfdiceff_bench_tt.txt: 2344.5 / 2097.5 ps,
VDD part of the clock cycles 244.3 / 238.2 fJ) against the Liberty at 60 ps and 10 fF, and the
CLK source's energy against C_CLK x VDD^2: within 5 %, 15 % and 10 %. The same test module
also runs the bench's clean run live at tt on Magic's netlist of the current cell (`signoff
extract`, about 31 s) and judges it with the same bounds. On 2026-12-23 it gave the fixture's
figures again. A deck with the two clock-to-Q measures exchanged reads 0.900 and 1.120 of the
Liberty and fails on both edges, which the committed printout alone did not show.

Not characterised: recovery and removal of SET_B and RESET_B against CLK, minimum pulse widths
(signoff does not ask for them; the filters reject pulses under about 0.86 ns at ff).
