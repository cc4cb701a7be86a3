# Block pin access on jx_dicelat_1

`make block` stops in global routing with "[ERROR DRT-0073] No access point for top_latch/SET_B
(jx_dicelat_1)". block/pin_access.tcl moves the latch one site at a time from x 28.80 um to
31.68 um and gets the same error at each of the seven offsets. This note gives the cause and the
rule the cell abstract has to keep so that every pin gets an access point and a way out.

Runs: `make setup`, `make cells` and `make block` on 2026-12-23 at db394ff (worktree i14-pin,
OpenROAD 26Q2), then pin_access alone and the flow up to `route` on scratch copies of the LEF under
build/pin, the same day. Nothing under lef/ or the generators was changed. The committed
lef/jx_dicelat_1.lef and the one `make cells` wrote into build/lef differ right of x 17 um.
Everything below uses lef/, which the block reads, and the part around SET_B is the same in both.

## How the detailed router accepts a Metal1 pin
We read OpenROAD's FlexPA (src/drt/src/pa/FlexPA_acc_point.cpp) and checked it against the runs.

- A Metal1 pin of a core cell gets via access only. The router tries Via1 at each Metal2 track
  inside the pin and at a few other points such as the pin's centre. The y is the pin's centre,
  since the pin is as high as the Via1 landing (0.21 um).
- The block's Metal2 tracks come from the platform's make_tracks.tcl, 0.42 um apart from die x 0,
  not from the LEF's Metal2 pitch of 0.48 um. A cell on the 0.48 um site grid therefore sees seven
  track offsets. With the latch at x 28.80 um the tracks over SET_B sit at cell x 6.90, 7.32, 7.74
  and 8.16 um.
- A via counts only if it passes a DRC check together with one Metal2 probe from its centre. The
  probe is three Metal2 widths long (0.60 um) plus the 0.10 um end extension, and it may run N, S
  (Metal2's direction), E or W (wrong way, which the router allows by default). The check runs
  against the cell's OBS with Mn.b (0.21 um).
- Metal3 is not part of this check.
- Every OBS shape counts as another net, even when it belongs to the pin's own net.

So a N or S probe needs 0.91 um of Metal2 free from the via centre along the track. On the cell
router's levels (y 0.84 + 0.42 m), level L+1 starts 0.32 um from the landing and level L+2 starts
0.74 um from it. Level L+3 is the first one clear of the probe.

## Why SET_B has no access point
SET_B is the Metal1 bar from x 6.645 to 8.29 um on level 3 (y 2.10 um). The cell's Metal2 around
it is listed below. We traced the nets on build/gds/jx_dicelat_1.gds.

| Metal2 shape (um) | level | net | blocks |
|---|---|---|---|
| x 6.645..6.935, y 2.00..2.20 | 3 | SET_B's own Via1 pad, in OBS | the W probe, the left part of the pin |
| x 8.19..8.935, y 2.00..2.20 | 3 | another net | the E probe, the right part of the pin |
| x 7.145..8.39, y 2.42..2.62 | 4 | another net | the N probe |
| x 5.645..8.69, y 1.16..1.36 | 1 | another net | the S probe |

A Via1 pad fits with its centre anywhere from x 7.29 to 7.835 um. That span is wider than one
track pitch, so every offset puts one or two tracks in it. The four probes fail at all of them,
which is why moving the cell changes nothing.

The Metal3 over the pin (x 5.145..11.945 um, y 2.00..2.20 um) is RESET_B's net. It plays no part in
the access check, but it closes the way up from the landing.

## Scratch LEF runs
We ran pin_access alone on the odb of `make block` (4_cts.odb written as DEF, read with the scratch
LEF). Each run checks every pin of the block and stops at the first pin with no access point. The
flow runs went up to `route` with the block's own settings, detailed routing ending at
iteration 6.

| change to jx_dicelat_1's LEF | pin_access | detailed route |
|---|---|---|
| none | DRT-0073 on SET_B | |
| Metal3 over SET_B removed | DRT-0073 on SET_B | |
| level 4 Metal2 over SET_B removed | passes | |
| level 1 Metal2 under SET_B removed | passes | |
| level 1 bar moved down, top edge at y 1.20 um | DRT-0073 on SET_B | |
| the same bar with its top edge at y 1.19 um | passes | |
| the same bar with its top edge at y 1.18 um | passes | 2 Metal2 shorts with top_latch, nets of SET_B and RESET_B |
| as above, with Metal3 gaps 1.13 um wide over the SET_B and RESET_B landings | passes | the same 2 shorts |
| as above, with the gaps 1.40 um wide | passes | 1 Metal3 spacing on SET_B's net, 1 Metal2 short on RESET_B's net |
| nothing moved, SET_B's and RESET_B's own Metal2 and Metal3 moved from OBS into their PIN | passes | 1 Metal2 short with top_latch on GATE's net |

- The threshold between 1.19 and 1.20 um is the probe rule above. From the via centre at y 2.10 um
  that is 0.60 um of probe, 0.10 um of end extension and 0.21 um of Mn.b.
- With access fixed but the Metal3 left in place, the router ran SET_B's and RESET_B's Metal2 down
  through the cell's next Metal2 level to leave the band. These are the same kind of shorts as
  jx_dfdiceff_1's Q before the redraw.
- We read the 1.13 um gap as just too short. Metal3, like Metal2, has a least area of 0.144 um2 in
  the platform's LEF, so a Via2 and Via3 stack needs 0.72 um of 0.20 um wire with Mn.b on both
  sides.
- With the 1.40 um gap, SET_B left through a Via2 and Via3 stack to Metal4 inside the cell. The
  router put its Via2 0.18 um below the landing, 0.04 um from the Metal3 on level 2.
- With the pins' own shapes in the PIN, SET_B's route joins its own level 5 Metal2 from above and
  RESET_B's joins its own level 0 Metal2 from below, both outside the other nets' levels. GATE
  has no Metal2 of its own. Its route ran Metal2 down through the other net's level 0 Metal2
  (x 10.655..13.945 um). In this run placement put the latch at x 27.84 um.

## Rule for the cell abstract
Two changes, both needed.

1. The LEF view puts a pin net's own Via1, Metal2 and Metal3 into the PIN's PORT, not OBS. No
   geometry changes and no area is lost. In the run above this gave SET_B and RESET_B an access
   point and a clean route.
2. For a pin whose net has no Metal2 of its own, or none the block can reach from outside, the
   router in juxel/layout/route.py keeps clear of the landing at grid point xg on level L. Each
   distance is measured from the centre of another net's node, with its 0.145 um pad. The Via1
   can land anywhere within 0.21 um of xg because the block's Metal2 pitch is 0.42 um.

| layer and levels | no other net's node closer to xg than | reason |
|---|---|---|
| Metal2, level L | 0.71 um (now 0.50) | Via1 pad anywhere on xg ± 0.21 um |
| Metal2, levels L+1 and L+2, or L-1 and L-2 (one side, inside the band) | 0.665 um | the probe, 0.20 um wide, with its end extension |
| Metal3, level L | 0.71 um on one side and 1.14 um on the other | Via2 and Via3 stack on the landing with 0.72 um of Metal3 for the least area |

The Metal2 pair in the second row is a placement-independent version of the threshold we
measured. The Metal3 row follows from the 1.13 and 1.40 um gap runs, but we did not run it as
written. The router's negotiation can still put the block's Via2 next to the landing (the 0.18 um
shift above), so `make block` stays the test.

GATE and RESET_B needed site moves before the redraw. A geometric check of the four probes on lef/
(a scratch script, not committed) finds GATE with only the W probe at six of the seven offsets and
RESET_B with only E and W. With the rule no pin depends on the offset, so pin_access.tcl's moves
should become unnecessary. We have not run that. Its comment gives the Metal2 pitch as 0.42 um,
which is make_tracks.tcl's value and not the LEF's.

## Left alone
- `make block` takes the LEF from lef/ and the GDS from build/gds. At db394ff `make cells` writes a
  jx_dicelat_1 and a jx_dfdiceff_1 whose LEF differs from lef/, so the block's GDS and LEF do not
  match.
- block/config.mk stops detailed routing after iteration 6. In the 1.13 um gap run, iterations 7
  to 10 removed neither of the last two markers. In the run with the pins' own shapes in the PIN,
  GATE's short was still there after iteration 20.
