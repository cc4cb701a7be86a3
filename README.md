# Juxel

Juxel is a Python sizing-and-layout loop that makes upset-hardened counter slices and their cells
for pixel read-out on IHP SG13G2 at 1.2 V, tuned for the least energy per count on post-layout
numbers. Cells are one CoreSite row high (3.78 um), drawn by Juxel's own generators (klayout.db),
extracted with klayout-pex 2.5D and simulated with ngspice on the kit's models.

## Two commands

    make loop      # the main job: evaluate each built cell's sizing on spec/default.yaml at every corner
    make test      # the project's tests (pytest)

Each creates what it needs: `make setup` (run by both) makes a Python 3.12 venv in .venv with uv,
holding only what Juxel imports or runs: klayout, klayout-pex, pyyaml, pytest. The plan's
gdsfactory~=9.51.0 and ihp-gdsfactory==2.0.1 are not installed, since the generators draw with
klayout.db and import neither; scipy comes with the optimiser. Other targets: `make cells` (GDS, extracted netlist and LEF of every cell built so
far, into build/), `make views` (copy the built LEF and the generated sizing.param into the
repository), `make signoff`, `make kit-dicelat` (the kit latch sg13g2_dlhq_1 in jx_dicelat_1's
bench, for docs/dicelat.md). A user's spec: `make loop SPEC=my.yaml` works in build/runs/RUN/ and
never writes a committed path; `.venv/bin/juxel spec my.yaml` checks it.

## Tools the project needs

- `signoff`, the machine's sign-off command: `make signoff` runs `signoff run signoff/juxel.toml`.
  Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means everything that failed is
  on signoff/pending, which lists every item not yet built or met.
- ngspice 45, KLayout (with the kit's DRC deck under $PDK_ROOT), Magic and Netgen (used by
  signoff), the IHP SG13G2 kit in $PDK_ROOT (/opt/pdk), Python 3.12 for the venv.

## Layout of the repository

    spec/        default.yaml, template.yaml (locked copies of the specification)
    juxel/       spec.py template.py sizing.py netlist.py extract.py flow.py loop.py cli.py
                 hardening.py (spacing of sensitive DICE node pairs, from the GDS)
                 layout/ (layer map, row-cell builder, router) cells/ (one generator a cell)
                 benches/ (ngspice benches: setfilt, dicelat, injection) views/ (LEF)
    cells/CELL/  CELL.cdl (source, sizes named), start.yaml, sizing.param (generated)
    lef/         generated LEF abstracts (committed)
    signoff/     juxel.toml (this project's configuration), juxel.limits.toml (locked), pending
    tests/       pytest; tests/faults/*.patch (deliberate test bugs for signoff's faults check)
    docs/        review.md (the design-review table), setfilt.md, dicelat.md (cell figures)
    scripts/     setup-venv.sh, layout_digest.py (the setfilt layout fixture's generator)
    doc/         design_review.rst (cases of the second review)
    .ci/run      CI: installs, runs `make test`, `make cells`, `make signoff`; prints pending

## Status

Built: the spec reader, the template check, jx_setfilt_1 (layout, CDL, extraction, LEF, bench
setfilt), jx_dicelat_1 (layout, CDL, extraction, LEF, bench dicelat with single-node injections,
the spacing check). Everything else of the plan is listed in signoff/pending.
