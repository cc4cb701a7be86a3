"""python -m juxel: the Juxel command line (juxel/cli.py)."""
import sys

from juxel.cli import main

sys.exit(main())
