# Block pin access

A DICE cell routes its own nets on Metal2 and Metal3 inside the template's upper-metal band, so the
block's router meets a cell that is mostly blockage below Metal4. We keep each signal pin reachable
by two rules, one in the cell router and one in the LEF abstract. `make block` routes the block
with the OpenROAD flow and signoff's routed check takes its GDS through the kit's DRC and LVS.

## How the block's router takes a Metal1 pin
We read OpenROAD's pin access (src/drt/src/pa/FlexPA_acc_point.cpp) and checked it with scratch
LEF runs on the earlier cells.

- A Metal1 pin of a core cell gets via access only: a Via1_XX on a Metal2 track inside the pin.
- The block's Metal2 tracks come from the platform's make_tracks.tcl, 0.42 um apart from die x 0,
  not from the LEF's Metal2 pitch of 0.48 um. A cell on the 0.48 um site grid sees seven track
  offsets, and a cell in another block sees others.
- A via counts only if its pads and one Metal2 probe from its centre pass a DRC check against
  the cell's shapes. The probe is 0.20 um wide and runs 0.70 um (three widths and the end
  extension) N, S, E or W.
- Every OBS shape counts as another net, even one of the pin's own net.

On the earlier jx_dicelat_1 this left SET_B with no access point at any offset (DRT-0073). Its
four probes each met another net's Metal2 within Mn.b, and its own Via1 pad sat in OBS.

## Rule 1: the cell router keeps a window over each pin
juxel/layout/route.py places each pin on a grid point xg of the 0.48 um grid and keeps the
following clear of other nets. The block's Via1 can land anywhere on xg ± 0.21 um.

| what | clearance from xg | reason |
|---|---|---|
| the pin's Metal1 on its track | 0.355 um either side, the pin's own | the Via1's Metal1 pad at either end of the span |
| another net's Metal2 node on the pin's level | 0.71 um | the block's 0.29 um pad with Mn.b to a 0.29 um pad |
| another net's Metal2 node on each level out to the nearer band edge | 0.665 um | the 0.20 um probe, and a Metal2 wire straight out of the band |
| another net's Metal2 run over the window | none crosses it | a run between two nodes outside the window |
| another pin of the cell | 0.92 um on one level, 0.875 um on a window level | both block vias keep the clearances above |

The window levels are those below the pin for tracks 1 and 2 and those above it for track 3.
With levels 0 to 5 that is level 0 for a pin on track 1, levels 0 and 1 for track 2, and levels
4 and 5 for track 3. The window reaches the band edge, so the block can also leave the pin on
Metal2 alone. A pin is not placed where its window would leave another net's contact with no
way up.

With the rule, the committed floorplan of jx_dfdiceff_1 no longer routed: after 150 passes GS1,
R1, XM1 and XM3 still shared nodes near x 62 to 72 um, away from every pin. We took a new order
from the floorplan search with seed 4 (`python -m juxel.layout.floorplan jx_dfdiceff_1 --seed 4
--iterations 40000`). It routes in 64 passes and keeps the sensitive pairs 5.06 um apart.
jx_dicelat_1 routes with its old order.

## Rule 2: a pin's own metal is in its PORT
juxel/views/lef.py follows Via1 and Via2 from each signal pin's Metal1. The Metal1, Metal2,
Metal3, Via1 and Via2 of that net go into the PIN's PORT. Everything else, cuts too, goes into OBS.

- Without it the pin's own Via1 pad blocks its W probe, as on SET_B above.
- Without the cuts, the first clean route put a block Via1 0.125 um beside a cell Via1 of the same
  net on RESET_B of two flip-flops. The kit's DRC gave 4 V1.a and 2 M2.c1 markers on the two
  merged cuts. With the cuts in the LEF the router keeps V1.b.
- Two pins on one piece of metal fail the LEF writer.

The rest of the abstract, written from build/gds/CELL.gds:

- MACRO CELL, CLASS CORE, SITE CoreSite, SIZE from prBoundary, SYMMETRY X Y. Coordinates in um
  with 3 decimals, the 1 nm grid.
- A PIN for every labelled Metal1.pin, its direction from the CDL's *.PININFO. Its PORT starts
  from every merged Metal1 polygon the pin shape touches.
- VDD and VSS: Metal1 only, USE POWER and GROUND, SHAPE ABUTMENT.
- Every Metal1, Metal2 and Metal3 shape lies under a PIN or OBS.
- A label with no pin shape, a pin shape with no label or with two, and a pin the CDL names but
  the GDS lacks fail the writer.
- `python -m juxel.views.lef GDS CELL CDL OUT`.

## Check on the LEF
juxel.views.access reads a LEF macro and applies the access model above at every 5 nm of one
track pitch (84 offsets). A pin fails where no track inside it gives a Via1 whose cut keeps V1.b
from every cell Via1, whose Metal2 pad keeps Mn.b from other nets' Metal2 and whose Metal1 pad
keeps M1.b outside the pin, with one probe clear. The pins of a cell also need one access point
each that keep the pads apart. tests/test_access.py runs it on the committed LEFs of all three
cells.

- On the LEFs of d73b1be it fails SET_B and Q of jx_dicelat_1 at all 84 offsets, GATE and D at
  two, and Q of jx_dfdiceff_1 at five. `make block` on those LEFs stopped at DRT-0073 on SET_B.
- The model leaves out the off-track points the router may also try, and access through a pin's
  Metal2. It is stricter than the router there, and `make block` stays the test.

## The block
block/ holds an 8-bit counter on eight jx_dfdiceff_1 with jx_setfilt_1 on its enable and
jx_dicelat_1 on its top bit. The flow runs with the platform's own power grid, OR_SEED 1 and
detailed routing stopped after iteration 6. No site moves are made for pin access.

| run (2026-12-24, commit dddf3d0, jx_setfilt_1 with its input buffer) | result |
|---|---|
| pin access | every pin of every instance, no DRT-0073 |
| detailed routing | 27 violations after iteration 0, 9 after iteration 1, 5 after iteration 2, 0 after iteration 3 |
| `make block` on 8 cores | 2 min 9 s wall, 5.6 core-min |
| signoff routed check (`make signoff`) | DRC: no violation in the kit's KLayout deck. LVS: 1722 devices match. jx_setfilt_1, jx_dicelat_1 and jx_dfdiceff_1 as drawn now |

CI runs `make block` before signoff, whose routed items for the cells not built yet stay in
signoff/pending.
