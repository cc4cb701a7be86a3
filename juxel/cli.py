"""Juxel command line.

  juxel spec FILE   print the resolved spec (FILE over spec/default.yaml) as YAML; exit 0.
                    On a spec fault: one line "spec: KEY = VALUE: RULE" on stderr, exit 2,
                    nothing written.
"""
import argparse
import sys

import yaml

from juxel.spec import SpecError, load_spec


def cmd_spec(args):
    try:
        spec = load_spec(args.file)
    except SpecError as e:
        print(e, file=sys.stderr)
        return 2
    sys.stdout.write(yaml.safe_dump(spec, sort_keys=False, default_flow_style=None))
    return 0


def build_parser():
    parser = argparse.ArgumentParser(prog="juxel", description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    p = sub.add_parser("spec", help="validate a spec and print it resolved over the default")
    p.add_argument("file", metavar="FILE", help="YAML spec")
    p.set_defaults(func=cmd_spec)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
