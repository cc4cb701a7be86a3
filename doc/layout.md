# Row cells: builder, router, floorplan search and spacing check

Every cell is one row on the Juxel template (spec/template.yaml), drawn with klayout.db by its
generator (juxel/cells/CELL.py). The generator lists islands of columns; the row builder places
and draws them; a routed cell has its nets joined by the maze router; the floorplan search picks
the island order of the large cells; the spacing check measures the sensitive pairs of the DICE
cells on the result. The cells' own layouts are in their notes.

## Row builder (juxel.layout.row)
A generator gives islands of columns, left to right:

| column | what |
|---|---|
| C(n=NET, p=NET) | a contact column on the NMOS and/or PMOS diffusion; VSS (n) or VDD (p) is strapped to its rail, a net equal on both sides is one vertical Metal1 strap across the middle band |
| G(net, l, wn, wp, track) | a gate: a GatPoly column of length l over an NMOS of width wn and/or a PMOS of width wp, contacted on a middle-band track |
| G(..., netp=, lp=) | a split gate: one GatPoly column, the NMOS half on net, the PMOS half on netp with length lp |
| M() | shared diffusion between two series gates, no contact |

- A plain cell adds routes (net, track, x-points), drawn as Metal1 on a middle-band track, and
  jumpers (net, track, x_left, x_right), drawn as Via1-Metal2-Via1 over another net's strap.
- The builder draws prBoundary, rails, tap strips with Cont every 0.48 um, NWell, pSD, the
  devices, Metal1 wiring and each pin's Metal1.pin and label with a Via1 landing on the routing
  grid.
- NMOS Activ bottoms sit at Y_N0 and PMOS Activ tops at Y_P1. Every GatPoly column runs from
  Y_N0 - 0.18 to Y_P1 + 0.18 um. The middle band holds only tracks, gate contacts and straps.
  Nothing but rails, taps, NWell and pSD comes within 0.09 um of a side.
- Numbers are in um. The kit rules they come from are named in juxel.layout.layers (RULES).

## Router (juxel.layout.route)
A roomy cell (every gate and contact column 0.50 um apart) has its nets joined by a maze router
on the middle-band Metal1 tracks and on Metal2 and Metal3 above them.

- The grid's nodes are (layer, column, level). Metal1 levels 1 to 3 are the middle-band tracks.
  Metal2 and Metal3 levels sit at y = 0.84 + 0.42 m, for every m whose 0.20 um wire and pads lie
  inside the band. By default the band is the template's upper_metal band, where a block's power
  grid drops its via stacks onto the rails: levels 0 to 5, over the NMOS side, the three tracks
  and twice over the PMOS side.
- Terminals: a strap column owns every Metal1 level of its column. A contact reaches Metal1 by a
  stub (NMOS up from level 1, PMOS down from level 3) or Metal2 by a Via1 on the contact (level 0
  for NMOS, 4 or 5 for PMOS). A gate half reaches Metal1 at the tracks its poly may carry a
  contact on; a split gate's NMOS half takes track 1, its PMOS half track 3.
- Pins get a Metal1 piece on their track around a point of the 0.48 um grid, with the Metal2
  window of "Block pin access", rule 1.
- The result holds per net the Metal1 track segments, contact stubs, gate contact tracks, Via1,
  Metal2, Via2 and Metal3 segments that join all its terminals. A net that cannot be joined
  fails the routing, naming it.

What the drawing relies on:

- One net per node. Metal1 runs vertically only in straps and one-level stubs.
- A Via1 sits on a gate or contact column's track (a 0.29 x 0.21 um Metal1 landing) or on a
  contact, never over a series diffusion.
- Metal2 runs horizontally on its levels and vertically between neighbouring levels, never over
  a series diffusion.
- Two nets' Metal2, or two nets' Metal3, never sit on one level in columns closer than 0.50 um
  (Mn.b with two 0.145 um pads).
- Every Metal1 piece reaches M1.d (0.09 um2). A lone gate contact is lengthened along its track
  onto a free neighbour column, or widened ("jx_dfdiceff_1: DF-DICE flip-flop", "Layout"), or
  the routing fails.
- Metal3 is never a terminal, so every Metal3 piece joins two or more Via2 at least 0.48 um apart
  (Mn.d). Where two paths of a net still stack a Via2 on a Via1, the Metal2 runs on to a free
  neighbouring column, or the routing fails.

The router negotiates congestion in the manner of PathFinder. Nets go in a fixed order, the most
spread first. Each pass routes every net again with the cost raised on nodes shared now and
before. After PASSES (150) passes a node still shared fails the routing. The router is
deterministic.

## Floorplan search (juxel.layout.floorplan)
For a routed cell made of pieces (each one or more islands) we search the piece order and which
pieces are mirrored, then route the result before keeping it: the router decides.

- The search starts from the pieces in name order, none mirrored, and runs simulated annealing
  from a seed for a count of iterations. Moves: swap two pieces, move one, mirror one.
- crossing(k) counts the nets whose terminal columns lie on both sides of column k. A strap column
  (a net's vertical Metal1, which no other net's Metal1 crosses) weighs 2 ** (crossing - 9),
  another column 2 ** (crossing - 11). The score is the sum plus 0.002 a um of the nets' spans.
- Each sensitive pair's drain diffusions (a net's contact columns out to the neighbouring gates'
  edges) keep at least min_gap um apart, in x only. The spacing check measures the drawn cell.
- `python -m juxel.layout.floorplan CELL --seed S --iterations N` prints the best order and
  mirroring as Python lines for the generator.

## Spacing of the sensitive pairs (juxel.hardening)
Juxel's own rule ("Juxel: architecture", section 3, "Layout"): the drain diffusions of the two
nodes of each sensitive pair keep at least 2.0 um apart, edge to edge. The pairs are X1/X3 and
X2/X4 of jx_dicelat_1, and XM1/XM3, XM2/XM4, XS1/XS3 and XS2/XS4 of jx_dfdiceff_1.

- We measure on the LVS database klayout-pex wrote for the cell
  (build/extract/CELL/kpex/CELL__CELL/CELL.lvsdb.gz). Net names are the schematic's, matched
  without case, since KLayout's reader upper-cases them.
- A net's diffusion is the union of the lvsdb's nsd_fet and psd_fet shapes on the layout net that
  the cross-reference pairs with the schematic net (status Match only). These are the kit LVS
  deck's source and drain layers (general_derivations.lvs): Activ not under GatPoly, cut by the
  gates into one piece per net and joined to the net through Cont. Taps and gates are not in
  them. Drawn Activ is not kept in the lvsdb as a net layer, and cont_*_con holds only the
  contacts, so these two layers hold a net's drain area.
- The distance is the least Euclidean distance between the two merged regions' edges, 0.0 when
  they touch or overlap, in database units of 1 nm.
- Given the GDS, every measured diffusion must lie on its Activ not under GatPoly, so an lvsdb not
  of this GDS fails.
- `python -m juxel.hardening CELL` prints one line a pair, then SHORT_min_pair_um = D (SHORT is
  the cell name without jx_ and _1; signoff's bench hardening reads it). It exits 0 when every
  pair keeps the rule and 1 when one does not or anything fails (one line on stderr, no figure).
- Under signoff ($SIGNOFF_NETLIST set) the netlist signoff judges must be the one extracted with
  this lvsdb: its subcircuit holds as many devices as the lvsdb's layout circuit, else the run
  fails. A pair below the rule then exits 0 with the figure printed, so that the spec row, not a
  crashed run, reports it.
- It fails on a missing, unreadable or garbled lvsdb (no `#%lvsdb-klayout` header, a reader
  error, no cross-reference), no or several circuit pairs for the cell, a net not in the
  cross-reference or not matched strictly, a net with no diffusion, a missing GDS or cell in it,
  and a cell with no pairs listed.

## Layout digests (scripts/layout_digest.py)
A layout digest holds a cell's drawing in a regression fixture (tests/cases/CELL.layout.sha256)
without committing its GDS.

- The script draws the cell with juxel.layout.row from its generator and a sizing (default
  cells/CELL/start.yaml) into a temporary GDS, or reads a given GDS and top cell.
- One line per layer that holds a shape or a text: `L/D POLYGONS TEXTS SHA256`. The hash covers
  the layer's shapes, flattened from the top cell and merged, each polygon as hull and holes in
  database units (each contour clockwise from its least point), sorted, and its texts (string,
  x, y), sorted.
- The fixture's first line names the command that regenerates it, then `cell NAME dbu DBU`, the
  layer lines and `total SHA256` over the layer lines.
- A shape or text moved by one database unit changes its layer's digest and the total. The order
  the shapes were drawn in, and the boxes a layer's area was drawn as, do not.
- Reading a fixture fails on a missing file, a missing generator line, an unparsed line, a
  missing total and a total that does not match its layer lines.
- `.venv/bin/python scripts/layout_digest.py CELL [--sizing YAML] [--write FIXTURE | --check
  FIXTURE]` or `--gds FILE CELL`. It prints the fixture text; `--check` exits 1 and names the
  layers that differ.
