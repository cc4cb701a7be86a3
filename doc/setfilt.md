# jx_setfilt_1: SET filter

Function: Y follows A; a pulse on A, of either polarity, shorter than the filter rejection width
leaves Y at its rail. Pins A (input), Y (output), VDD, VSS. Size 8.64 x 3.78 um (18 CoreSites),
32.66 um2 (signoff CELL.area_um2).

## Circuit (cells/jx_setfilt_1/jx_setfilt_1.cdl)
A -> two long-L inverters (n1, AD; sg13_lv_nmos 0.30 / sg13_lv_pmos 1.20 um wide, L = l_dly) ->
inverting C-element of A and AD (X; NMOS stack 0.40 um, PMOS stack 1.20 um, L 0.13 um) ->
restoring inverter (Y; 0.50 / 0.74 um). A weak keeper inverter Y -> X (0.30 / 0.30 um, L 2.0 um)
holds X while A and AD disagree. The chain has an even number of stages, so A and AD carry the
same polarity. Sizes: cells/jx_setfilt_1/start.yaml, through the generated sizing.param; nothing
is read back from layout.

## Layout (juxel/cells/jx_setfilt_1.py on juxel/layout/row.py)
One row on the template: NMOS Activ from y 0.48 um (pSD.j), PMOS Activ up to 3.30 um (pSD.i),
GatPoly columns, Metal1 straps for the drains, two middle-band Metal1 tracks at y 1.26 and
1.68 um (on the 0.42 um routing grid), tap strips with Cont every 0.48 um under both rails. One
Metal2 jumper (1.13 um, under OBS in the LEF) takes A over the AD strap: the loop A -> chain -> AD
-> C-element <- A cannot be drawn in one layer of straps. Pins: A on track 1 over the first delay
stage, Y on track 2 and the output strap; each holds a Via1 landing on the routing grid.

| island | columns, left to right |
|---|---|
| 1 | n1, gate A (L l_dly), VSS / VDD, gate n1 (L l_dly), AD |
| 2 | VSS / VDD, gate A, series diffusion, gate AD, X, gate Y (keeper, L l_k), VSS / VDD, gate X, Y |

## Choice of l_dly
We swept l_dly with the other sizes at start.yaml on Magic's netlist, the one signoff judges.
Run: `signoff extract signoff/juxel.toml jx_setfilt_1`, then `signoff sim signoff/juxel.toml
setfilt --corner ff,ss,tt`, 2026-12-23, commit 2bfb1c3 with l_dly edited. Widths in ps
(positive / negative pulse):

| l_dly (um) | ff | tt | ss |
|---|---|---|---|
| 1.25 | 794.5 / 904.7 | 1176.6 / 1282.0 | 1992.2 / 1989.8 |
| 1.28 | 822.7 / 942.2 | 1218.8 / 1333.6 | 2067.2 / 2067.2 |
| 1.31 | 853.1 / 977.3 | 1263.3 / 1382.8 | 2142.2 / 2146.9 |
| 1.34 | 881.3 / 1014.8 | 1307.8 / 1436.7 | 2217.2 / 2226.6 |

- 1.31 um puts the ff rejection near the aimed 850 ps, above the plan's fast-corner target of
  840 ps, and leaves the widest ss rejection 253 ps under the 2400 ps pulse that must pass.
- The earlier choice, 1.25 um, was made on the klayout-pex netlist (ff 851 ps). On Magic's
  netlist it gives 794.5 ps at ff, below the 800 ps row. klayout-pex finds about 81 % of
  Magic's capacitance on this cell ("Liberty, Verilog models and datasheets", "klayout-pex
  against Magic"), yet the filter is faster on Magic's netlist.
- The cell stays 8.64 um wide up to l_dly 1.35 um; at 1.37 um it grows to 9.12 um.
- The loop's 1-D search of L is not built (brief:loop).

## Figures (run: `signoff sim signoff/juxel.toml setfilt --corner ff,ss,tt` on Magic's netlist at
l_dly 1.31 um, 2026-12-23; a second run gave the same figures)

| corner | reject_ok | pass_ok | width_ps | pos / neg (ps) | delay_ps | energy_fj |
|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 1 | 1 | 1263 | 1263 / 1383 | 1487 | 101 |
| ss 1.08 V 125 C | 1 | 1 | 2142 | 2142 / 2147 | 2350 | 78 |
| ff 1.32 V -40 C | 1 | 1 | 853 | 853 / 977 | 1047 | 130 |

- setfilt_reject, setfilt_pass, setfilt_width: met at every corner.
- The search now runs each polarity up to twice the pass pulse (4800 ps; design review LR-1).
  The same `signoff sim` at commit 16619c9, 2026-12-23 (125 s on two cores), gave the same
  figures and mismatch spreads; its new figure width_max_ps, the greater polarity on which the
  pass is judged, is the negative width at every corner.
- setfilt_reject_mc: met in 30 of 30 mismatch samples at each of tt, ss and ff in that run
  (`signoff sim` with all three corners; signoff run samples at tt). reject_peak_mv spread 12.2
  to 13.1 mV at tt, 14.8 to 15.6 mV at ss and 14.0 to 16.9 mV at ff. At 1.28 um the ff spread
  reached 83.7 mV, and at 1.25 um ff mismatch failed.
- setfilt_width_tight (stretch, max 1600 ps): unmet at ss, 2142 ps; stays in signoff/pending.
- energy_fj is the VDD energy of one 10 ns positive pulse (Y up and down) into 5 fF; the long-L
  stages' slow edges draw most of it. Not yet optimised (brief:loop).
- Cross-check (tests/test_crosscheck.py, on the klayout-pex netlist, l_dly 1.31 um): each
  polarity's width against the chain's own delay, A's 50 % to AD's 50 % measured alone
  (juxel.benches.chain, with the setfilt bench's input edge and load). A positive pulse is
  rejected while AD has not yet risen when A falls, so the positive width sits near the rising
  delay and the negative near the falling one: tt 1343 / 1448 ps
  against 1099 / 1274 ps, ff 909 / 1024 ps against 745 / 915 ps, ss 2266 / 2245 ps against
  1871 / 1962 ps (tt and ff ratios 1.12 to 1.22).

## Verilog model (cells/jx_setfilt_1/jx_setfilt_1.v)
The model is a buffer, Y = A, with the specify block's path delay.

- Not modelled: the rejection width. In the circuit a pulse on A shorter than it leaves Y at its
  rail. In the model a zero-delay run passes every pulse, and a timed run (specify delays on)
  drops the pulses shorter than the path delay by the simulator's default pulse limits, which is
  another width than the circuit's.

## Not done
Antenna rules are not run by signoff. Liberty, Verilog model and datasheet: "Liberty, Verilog
models and datasheets" (the Liberty writes the filter as a buffer, A to Y about 1.4 to 1.6 ns at
tt; it has no form for the rejection of short pulses).
