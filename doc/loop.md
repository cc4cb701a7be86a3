# Build flow and sizing loop

A cell goes from a sizing to a GDS, an extracted netlist and a LEF in one build, and the loop
runs the cell's bench on that netlist at every corner of a spec. Today the loop evaluates the
start sizing of each cell it knows; the optimiser (scipy differential_evolution over the
candidates) is not built yet (signoff/pending, brief:loop).

## Commands (juxel, the venv's entry point)

| command | what it does | exit |
|---|---|---|
| `juxel spec FILE` | prints the spec resolved over spec/default.yaml as YAML | 0; 2 on a spec fault, with one line "spec: KEY = VALUE: RULE" on stderr and nothing written |
| `juxel cells CELL...` | builds each cell's sizing into build/: GDS, klayout-pex netlist, LEF, and build/cells/CELL/ (the CDL and its generated CELL_sizing.param) | 1 on any failure |
| `juxel views CELL...` | copies build/lef/CELL.lef to lef/ and writes cells/CELL/CELL_sizing.param, the committed views (default spec only) | 1 when a built LEF is missing |
| `juxel loop SPEC [--jobs N]` | evaluates every cell of the loop on SPEC at every corner in a pool of N workers, one table a cell | 2 on a spec fault; 1 on a failed build or run, or a row unmet or undecided in any cell; else 0 |

The default spec works in build/, any other in build/runs/RUN/.

## Spec
- A user's YAML spec names only the keys that differ from spec/default.yaml ("Juxel:
  architecture", section 1). A missing key takes its default; `corners` and
  `injection.charges_fc` replace the default whole.
- The resolved spec holds every key of the default, number keys as floats.
- An unknown key, a wrong type, a value out of range, garbled YAML, a top level that is not a
  mapping or a missing file fails with one line "spec: KEY = VALUE: RULE".

## Sizing
- A cell's sizing is cells/CELL/sizing.yaml (the loop's choice) or else cells/CELL/start.yaml,
  a mapping of name to um.
- juxel.sizing writes CELL_sizing.param, which cells/CELL/CELL.cdl includes: one
  `.param CELL_NAME=VALUEu` line a parameter, sorted, under a header naming its generator and
  source.
- The file and every parameter carry the cell's name. A `.param` is global to the netlist that
  includes it, so a block's schematic that holds several cells keeps each cell's sizes only this
  way, and ngspice 45 resolves a second include of one file name to the first file it read.
  tests/test_cdl_scope.py reads the three CDLs into one ngspice netlist in every order.
- Sizes flow sizing.yaml -> CELL_sizing.param -> CDL and sizing.yaml -> generator. Nothing is read
  back from layout.
- A missing file, a value that is not a mapping, a non-number or a value <= 0 fails.

## One build (juxel.flow)
- A build works in one run folder: build/ for the default spec, build/runs/RUN/ or a loop
  worker's folder otherwise. It writes gds/CELL.gds, pex/CELL.spice, lef/CELL.lef and cells/CELL/
  there: the CDL copied beside its generated CELL_sizing.param, so each candidate has its own. It
  writes nothing outside the run folder; `juxel views` (make views) copies the committed views.
- The cell's earlier GDS, netlist, LEF and LVS database are removed first, so a failed build
  leaves nothing stale to be judged. Any failure of a tool or a file fails the build.

### Extraction with klayout-pex
- `kpex extract --pdk ihp-sg13g2 --2.5D --mode CC --check true --threads 1 --cache-lvs false`
  on the GDS and the CDL (the schematic for kpex's LVS), in the cell's work folder, log in
  kpex.log there.
- kpex's LVS reads numbers, not .param names, so it gets the CDL with the sizes resolved: every
  `.include FILE` read for its `.param NAME=VALUE` lines and dropped, and every device parameter
  `KEY=NAME` that names such a parameter replaced by its value. The source CDL stays the one
  signed off. A missing include, an include with anything but .param lines and comments, or a
  name that is no parameter fails.
- The netlist is one flat `.SUBCKT CELL` with the ports in CDL order, the extracted devices
  (sg13_lv_nmos and sg13_lv_pmos with W, L, AS, AD, PS, PD in m) and coupling capacitors in fF.
- Every node carries its schematic net name, spelt as in the CDL. kpex's layout names (`\$6`
  for an unlabelled net) are mapped through the net cross-reference of its LVS database, so the
  names are plain, with no backslash and no $.
- The extraction fails, naming the log, when kpex or klayout is missing, on a non-zero exit, an
  LVS log that is missing or lacks "Netlists match", no netlist, no cross-reference or no pair
  for the cell in it, a netlist node with no schematic net, a layout net matched to two
  schematic nets or not strictly (ambiguous or mismatch), two layout nets on one schematic name
  (without case, as ngspice reads them), a schematic name the CDL does not spell or spells in two
  cases, no or several .SUBCKT, a port missing on either side, an unparsed netlist line, and no
  capacitor.

### Template check (juxel.template)
tests/test_template.py runs the GDS check on every cell the Makefile builds, and signoff's fault
template_nwell_shift is caught there.

- The GDS has a database unit of 1 nm and holds the cell; shapes of its subcells count. Lengths
  compare in integer nm, inside the template's 0.5 nm tolerance.
- prBoundary is exactly one box 0..W x 0..height, W a positive multiple of the site width. The
  Metal1 rails, the Activ tap strips under pSD or in NWell, NWell as exactly its box, and pSD
  over its two bands and nowhere else.
- Every Metal1.pin shape has one label and, unless VDD or VSS, a Via1 landing on the routing
  grid. Label texts are unique but VDD and VSS.
- Every shape on the upper_metal layers (Metal2 to Metal5) lies inside its y band. A missing or
  garbled upper_metal entry fails.
- In the netlist, each M line and each X line that calls no subcircuit of the same file is a MOS
  device: its model must be one of the template's devices and its L at least min_length_um.
  C and R lines pass. Any other element line, a device line that does not parse, and a netlist
  with no MOS device fail.
- An unreadable GDS or a missing cell is a violation; a missing file fails outright.
- `python -m juxel.template GDS CELL [SPICE]` prints each violation and exits 0 with none, 1 with
  any, 2 on a missing file.

## The loop (juxel.loop)
The loop knows jx_setfilt_1 and jx_dicelat_1 (juxel.loop.CELLS). For each it builds the sizing
into the run folder, then runs the cell's bench on its klayout-pex netlist at every corner.

- Builds and bench runs share one process pool of `--jobs` workers. A cell's corners start as
  soon as its build ends. Each bench run works in its own folder, loop/CELL/CORNER (emptied
  first), with one ngspice thread a process.
- jx_setfilt_1 runs bench setfilt with set.width_ps and set.pass_factor of the spec.
- jx_dicelat_1 runs bench dicelat's injection sweep and timing. The spec's injection keys are
  handed to it and checked as it checks signoff's SIGNOFF_INJECTION_* parameters; the
  environment is left alone. Its text lines go to loop/jx_dicelat_1/CORNER/dicelat.txt.
- The result of each cell is written to loop/CELL.json and printed as a table: sizing and its
  source, the spec keys its bench read, figures per corner, a verdict per spec row and corner,
  notes and failures.
- A row is met only when its verdict is true. False is unmet; none is undecided (the corner's run
  failed or its figures were garbled, missing or of the wrong type, with a failure named). A
  failed build fails every corner of its cell; a failed corner does not stop the others.

| cell | row | met when |
|---|---|---|
| jx_setfilt_1 | setfilt_reject | reject_ok >= 1 |
| jx_setfilt_1 | setfilt_pass | pass_ok >= 1 and neither polarity's width is "> U" |
| jx_setfilt_1 | setfilt_width | width_ps >= set.width_ps |
| jx_dicelat_1 | dicelat_seu | seu_flips == 0 at every corner, over seu_hits > 0 (a sweep of no hit is undecided) |

- A width of "> U" (U = 2 x pass_factor x set.width_ps, the top of the search) is not a number:
  the width is at least U. setfilt_width is then met when U >= set.width_ps, which holds whenever
  pass_factor > 1, and undecided otherwise. The table prints "> U" and a note says how the rows
  were judged.
