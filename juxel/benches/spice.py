"""ngspice runs for the benches: one deck, one process, one thread."""
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG = re.compile(rf"^\s*(\w+)\s*=\s*({NUM})(?:\s|$)", re.M)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SCALED = re.compile(rf"^({NUM})(meg|[tgkmunpfa])?$", re.I)


# Lines of an ngspice log that fail the run whatever its exit status: ngspice 45 exits 0 after
# "doAnalyses: TRAN:  Timestep too small; ..." and "tran simulation(s) aborted"
FAULTS = (
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\bnot a valid\b.*\bignored\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"\baborted\b", re.I),
    re.compile(r"^\s*doAnalyses:", re.I),
    re.compile(r"\bsolution failed\b", re.I),
    re.compile(r"\biteration limit\b", re.I),
    re.compile(r"\bunusual leading characters\b", re.I),   # the line is dropped with a warning
)
FAILED = re.compile(r"\bfailed\b", re.I)  # a measure that failed; also a gmin or source step
RUN_FAULTS = FAULTS + (FAILED,)   # what every runner of the project fails on


class SimError(Exception):
    pass


class MeasureError(SimError):
    """ngspice ran, and every fault it printed is a measure whose crossing never came in its
    window. failed: {measure: the vector that did not cross}, both in lower case."""

    def __init__(self, message, failed):
        super().__init__(message)
        self.failed = failed


def faults(text, rules=FAULTS):
    """The lines of an ngspice log that fail the run, in the log's order."""
    return [ln.strip() for ln in text.splitlines() if any(r.search(ln) for r in rules)]


def number(text):
    """A SPICE number with an optional scale suffix (1.5f, 4.2e-16, 2meg); ValueError otherwise."""
    m = _SCALED.match(text.strip())
    if not m:
        raise ValueError(text)
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def header(corner):
    """corner: dict with process, vdd, temp_c (the spec's corner)."""
    return "\n".join([
        f"* Juxel header: {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp_c']} C)",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner['process']}",
        f".temp {corner['temp_c']}",
        f".param vdd={corner['vdd']}",
        ".option reltol=1e-4",
    ]) + "\n"


def spiceinit(folder):
    lines = [f"osdi '{OSDI / n}'" for n in ("psp103.osdi", "psp103_nqs.osdi")]
    lines += ["set ngbehavior=hsa", "set num_threads=1"]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def signoff_env():
    """(header path, netlist path) when run by signoff's bench command, else None."""
    h, n = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    return (Path(h), Path(n)) if h and n else None


def run(deck, folder, name, want=()):
    exe = shutil.which("ngspice")
    if not exe:
        raise SimError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ".spiceinit").exists() and not signoff_env():
        spiceinit(folder)
    sp, log = folder / f"{name}.sp", folder / f"{name}.log"
    sp.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    r = subprocess.run([exe, "-b", sp.name], cwd=folder, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    text = r.stdout + r.stderr
    log.write_text(text)
    if r.returncode != 0:
        raise SimError(f"ngspice exited {r.returncode}: {log}")
    bad = faults(text, RUN_FAULTS)
    if bad:
        # name a fault of the run before the measures it spoilt
        bad.sort(key=lambda ln: bool(_ECHO.match(ln) or _MEASURE.match(ln)))
        failed = missed_crossings(bad)
        if failed:
            raise MeasureError(f"ngspice: {bad[0]} ({log})", failed)
        raise SimError(f"ngspice: {bad[0]} ({log})")
    figs = {k.lower(): float(v) for k, v in FIG.findall(text)}
    missing = [w for w in want if w.lower() not in figs]
    if missing:
        raise SimError(f"ngspice printed no {', '.join(missing)} ({log})")
    return figs


# a failed measure prints its own line back, then why
_ECHO = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s+(.*\S)\s+failed!\s*$", re.I)
_MEASURE = re.compile(r"^\s*Error: measure\s", re.I)
_NO_CROSSING = re.compile(r"^\s*Error: measure\s+(\w+)\s+\w+\((trig|targ|when)\)\s*:\s*"
                          r"out of interval\s*$", re.I)


def missed_crossings(lines):
    """{measure: vector} when the fault lines are only measures whose TRIG, TARG or WHEN crossing
    never came, each with its echo; None for anything else (a FIND AT past the run's end, a
    vector that does not exist, a syntax fault)."""
    echo, side = {}, {}
    for ln in lines:
        if m := _ECHO.match(ln):
            echo[m.group(1).lower()] = m.group(2)
        elif m := _NO_CROSSING.match(ln):
            side[m.group(1).lower()] = m.group(2).lower()
        else:
            return None
    if not echo or set(echo) != set(side):
        return None
    out = {}
    for name, s in side.items():
        m = re.search(rf"\b{s}\s+([^\s=]+)", echo[name], re.I)
        if not m:
            return None
        out[name] = m.group(1).lower()
    return out
