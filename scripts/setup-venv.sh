#!/usr/bin/env bash
set -euo pipefail

t0=$(date +%s)
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
VENV="$ROOT/.venv"
STAMP="$VENV/.juxel-stamp"
TOOLS="$ROOT/.venv-tools"

PY312=/root/.pyenv/versions/3.12.1/bin/python
if [[ ! -x "$PY312" ]]; then
    PY312=$(command -v python3.12 || true)
fi
if [[ -z "$PY312" ]] || ! "$PY312" -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null; then
    echo "setup-venv: no Python 3.12 found (tried /root/.pyenv/versions/3.12.1/bin/python and python3.12 on PATH)" >&2
    exit 1
fi

want=$(cat pyproject.toml "${BASH_SOURCE[0]}" | sha256sum | cut -d' ' -f1)
if [[ -f "$STAMP" && "$(cat "$STAMP")" == "$want" && -x "$VENV/bin/python" ]]; then
    echo "setup-venv: .venv up to date (stamp $want), nothing to do ($(( $(date +%s) - t0 )) s)"
    exit 0
fi

# uv from PATH, else a bootstrap venv (an empty HOME works)
UV=$(command -v uv || true)
if [[ -z "$UV" ]]; then
    if [[ ! -x "$TOOLS/bin/uv" ]]; then
        echo "setup-venv: bootstrapping uv into .venv-tools/"
        "$PY312" -m venv "$TOOLS"
        "$TOOLS/bin/python" -m pip install --quiet --disable-pip-version-check uv
    fi
    UV="$TOOLS/bin/uv"
fi
# uv keeps its cache in its default place under HOME (an empty HOME works: it is made there), out
# of the project, whose copies signoff makes for each planted fault.

rm -f "$STAMP"
"$UV" venv --quiet --allow-existing --python "$PY312" "$VENV"
export VIRTUAL_ENV="$VENV"
# only what the project imports or runs, with pytest-xdist for make test's workers; klayout and
# klayout-pex at the versions of pyproject.toml, those of the committed runs
"$UV" pip install --python "$VENV/bin/python" klayout==0.30.12 klayout-pex==0.6.12 pyyaml pytest pytest-xdist numpy matplotlib
"$UV" pip install --python "$VENV/bin/python" --no-deps -e .

"$VENV/bin/python" -c 'import klayout.db, juxel, yaml, pytest, xdist, matplotlib.backends.backend_pdf'
test -x "$VENV/bin/kpex" || { echo "setup-venv: kpex not found in .venv/bin" >&2; exit 1; }

echo "$want" > "$STAMP"
echo "setup-venv: done in $(( $(date +%s) - t0 )) s"
