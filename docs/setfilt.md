# jx_setfilt_1: SET filter

Function: Y follows A; a pulse on A, of either polarity, shorter than the filter rejection width
leaves Y at its rail. Pins A (input), Y (output), VDD, VSS. Size 8.64 x 3.78 um (18 CoreSites),
32.66 um2 (signoff CELL.area_um2).

## Circuit (cells/jx_setfilt_1/jx_setfilt_1.cdl)
A -> two long-L inverters (n1, AD; sg13_lv_nmos 0.30 / sg13_lv_pmos 1.20 um wide, L = l_dly) ->
inverting C-element of A and AD (X; NMOS stack 0.40 um, PMOS stack 1.20 um, L 0.13 um) ->
restoring inverter (Y; 0.50 / 0.74 um). A weak keeper inverter Y -> X (0.30 / 0.30 um, L 2.0 um)
holds X while A and AD disagree. Sizes: cells/jx_setfilt_1/start.yaml, through the generated
sizing.param; nothing is read back from layout.

## Layout (juxel/cells/jx_setfilt_1.py on juxel/layout/row.py)
One row on the template: NMOS Activ from y 0.48 um (pSD.j), PMOS Activ up to 3.30 um (pSD.i),
GatPoly columns, Metal1 straps for the drains, two middle-band Metal1 tracks at y 1.26 and
1.68 um (on the 0.42 um routing grid), tap strips with Cont every 0.48 um under both rails. One
Metal2 jumper (1.13 um, under OBS in the LEF) takes A over the AD strap: the loop A -> chain -> AD
-> C-element <- A cannot be drawn in one layer of straps. Pins: A on track 1 over the first delay
stage, Y on track 2 and the output strap; each holds a Via1 landing on the routing grid.

## Choice of l_dly
Extracted sweep of l_dly with the other sizes at start.yaml (run: build/runs/try sweep, klayout-pex
2.5D and bench setfilt, 2026-12-22), widths in ps (positive / negative pulse):

| l_dly (um) | ff | tt | ss |
|---|---|---|---|
| 1.22 | 820 / 914 | 1212 / 1296 | 2041 / 2009 |
| 1.25 | 851 / 952 | 1254 / 1345 | 2116 / 2086 |
| 1.28 | 879 / 987 | 1298 / 1397 | 2191 / 2166 |

1.25 um puts the ff rejection near the aimed 850 ps and leaves the widest ss rejection 284 ps
under the 2400 ps pulse that must pass. The loop's 1-D search of L is not built (brief:loop).

## Figures (run: `make loop`, default spec, start sizing, 2026-12-22; signoff run of the same day
gave the same widths)

| corner | reject_ok | pass_ok | width_ps | pos / neg (ps) | delay_ps | energy_fj |
|---|---|---|---|---|---|---|
| tt 1.20 V 25 C | 1 | 1 | 1254 | 1254 / 1345 | 1460 | 104 |
| ss 1.08 V 125 C | 1 | 1 | 2086 | 2116 / 2086 | 2337 | 80 |
| ff 1.32 V -40 C | 1 | 1 | 851 | 851 / 952 | 1026 | 134 |

- setfilt_reject, setfilt_pass, setfilt_width: met at every corner (signoff spec).
- setfilt_reject_mc: met in 30 of 30 mismatch samples at tt (signoff spec); the analog figure
  reject_peak_mv spread 13.9 to 14.6 mV over the samples. The samples are at tt, where the width
  (1254 ps) is far from 800 ps; mismatch at ff, where the margin is 51 ps, is not simulated.
- setfilt_width_tight (stretch, max 1600 ps): unmet at ss, 2086 ps; stays in signoff/pending.
- energy_fj is the VDD energy of one 10 ns positive pulse (Y up and down) into 5 fF; the long-L
  stages' slow edges draw most of it. Not yet optimised (brief:loop).
- Cross-check (tests/test_crosscheck.py): each polarity's width against the chain's own delay
  A -> AD measured alone: tt 1254 / 1345 ps against 1018 / 1175 ps, ff 851 / 952 against
  690 / 843 ps (ratios 1.13 to 1.24).

## Not done
Antenna rules are not run by signoff. Liberty, Verilog model and datasheet: docs/liberty.md (the
Liberty writes the filter as a buffer, A to Y about 1.4 to 1.6 ns at tt; it has no form for the
rejection of short pulses).
