"""CDL with named sizes to CDL with numbers, for kpex's LVS."""
import re
from pathlib import Path


class NetlistError(Exception):
    pass


_PARAM = re.compile(r"^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.I)
_KV = re.compile(r"(\b[A-Za-z]\w*)=([A-Za-z_]\w*)\b")


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such parameter file {path}")
    params = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = _PARAM.match(s)
        if not m:
            raise NetlistError(f"{path}:{n}: not a .param line: {s}")
        params[m.group(1)] = m.group(2)
    return params


def resolve_cdl(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such CDL {path}")
    params, out = {}, []
    for line in path.read_text().splitlines():
        s = line.strip()
        if s.lower().startswith(".include"):
            inc = s.split(None, 1)[1].strip().strip("'\"")
            params.update(read_params(path.parent / inc))
            continue
        out.append(line)
    text = "\n".join(out) + "\n"

    def sub(m):
        key, name = m.group(1), m.group(2)
        if name in params:
            return f"{key}={params[name]}"
        raise NetlistError(f"{path}: {key}={name}: no .param {name}")

    res = []
    for line in text.splitlines():
        if line[:1] in ("M", "m", "X", "x") and not line.startswith("*"):
            head = line.split()
            # KEY=NAME pairs only: the model and nodes are bare words too
            line = _KV.sub(sub, line) if len(head) > 1 else line
        res.append(line)
    return "\n".join(res) + "\n"
