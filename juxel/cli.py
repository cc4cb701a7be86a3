"""Juxel command line."""
import argparse
import sys

import yaml

from juxel.spec import SpecError, load_spec


def _spec(path):
    """The resolved spec, or None after printing its one-line fault."""
    try:
        return load_spec(path)
    except SpecError as e:
        print(e, file=sys.stderr)
        return None


def cmd_spec(args):
    spec = _spec(args.file)
    if spec is None:
        return 2
    sys.stdout.write(yaml.safe_dump(spec, sort_keys=False, default_flow_style=None))
    return 0


def cmd_cells(args):
    from juxel import flow, sizing
    for cell in args.cells:
        try:
            src = sizing.source(cell)
            paths = flow.build(cell, sizing.load(cell), flow.ROOT / "build",
                               src=str(src.relative_to(flow.ROOT)))
        except Exception as e:  # any failure of a tool or a file is a failed build
            print(f"cells: {cell}: FAIL: {e}", file=sys.stderr)
            return 1
        print(f"cells: {cell}: " + " ".join(str(p.relative_to(flow.ROOT)) for p in paths.values()))
    return 0


def cmd_views(args):
    import shutil
    from juxel import flow, sizing
    for cell in args.cells:
        built = flow.ROOT / "build" / "lef" / f"{cell}.lef"
        if not built.is_file():
            print(f"views: {cell}: no {built}: run make cells", file=sys.stderr)
            return 1
        shutil.copyfile(built, flow.ROOT / "lef" / f"{cell}.lef")
        src = sizing.source(cell)
        param = flow.ROOT / "cells" / cell / sizing.param_file(cell)
        sizing.write_param(sizing.load(cell), param, cell, str(src.relative_to(flow.ROOT)))
        print(f"views: {cell}: lef/{cell}.lef cells/{cell}/{param.name}")
    return 0


def cmd_loop(args):
    from juxel import flow, loop
    from juxel.spec import spec_hash, spec_is_default
    spec = _spec(args.spec)
    if spec is None:
        return 2
    if spec_is_default(spec):
        out, run = flow.ROOT / "build", "default"
    else:
        run = spec_hash(spec, sorted(spec))[:10]
        out = flow.ROOT / "build" / "runs" / run
    try:
        results = loop.evaluate(spec, out, args.jobs)
    except Exception as e:  # a failed build or bench run is reported, never a pass
        print(f"loop: FAIL: {e}", file=sys.stderr)
        return 1
    print(f"loop run {run} (seed {spec['loop']['seed']}; the optimiser is not built yet; "
          f"{out.relative_to(flow.ROOT)}/loop)")
    for result in results:
        print()
        print(loop.table(result))
    bad = loop.unmet(results)
    if bad:
        for line in bad:
            print(f"loop: {line}", file=sys.stderr)
        return 1
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="juxel", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    p = sub.add_parser("spec", help="validate a spec and print it resolved over the default")
    p.add_argument("file", metavar="FILE", help="YAML spec")
    p.set_defaults(func=cmd_spec)
    for name, fn, helptext in (("cells", cmd_cells, "build cells into build/"),
                               ("views", cmd_views, "copy built views into the repository")):
        p = sub.add_parser(name, help=helptext)
        p.add_argument("cells", nargs="+", metavar="CELL")
        p.set_defaults(func=fn)
    p = sub.add_parser("loop", help="evaluate every cell's sizing on a spec at every corner")
    p.add_argument("spec", metavar="SPEC")
    p.add_argument("--jobs", type=int, default=1)
    p.set_defaults(func=cmd_loop)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
