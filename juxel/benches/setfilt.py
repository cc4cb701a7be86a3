"""Bench setfilt: the SET filter jx_setfilt_1 on its extracted netlist, one corner a run."""
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from juxel.benches import spice
from juxel.views import liberty

CELL = "jx_setfilt_1"
CLOAD = 5e-15
EDGE = 50e-12
T0 = 1e-9
SETTLE = 8e-9
BISECT = 11      # steps between 0 and 2 x the pass width: 2.3 ps at 4800 ps
LONG = 10e-9     # the long pulse for delay and energy
LIB = "lib/juxel_{corner}.lib"   # the committed Liberty of a corner, from the project's root


def deck(head, netlist, vdd, width, pol, timing=False, edge=EDGE, cload=CLOAD):
    """One pulse on A of width W between its 50 % points, straight edges of edge (0-100 %), Y
    loaded by cload; a positive pulse idles A low, a negative one high; run from the operating
    point to SETTLE after the trailing edge's start, or later by what the edge exceeds EDGE.
    timing adds the A-to-Y delays and the VDD charge (for pulses that pass)."""
    lo, hi = (0.0, vdd) if pol > 0 else (vdd, 0.0)
    t1, t2 = T0 + width, T0 + width + edge
    stop = T0 + width + SETTLE + max(0.0, edge - EDGE)
    y = "max" if pol > 0 else "min"
    meas = [f"meas tran yext {y} v(y) from={T0:.6g} to={stop:.6g}",
            f"meas tran ystart find v(y) at={T0:.6g}"]
    if timing:
        meas += [f"meas tran tda when v(a)={vdd / 2} cross=1",
                 f"meas tran tdy when v(y)={vdd / 2} cross=1",
                 f"meas tran tdb when v(a)={vdd / 2} cross=2",
                 f"meas tran tdz when v(y)={vdd / 2} cross=2",
                 f"meas tran eq integ i(VDD) from=0 to={stop:.6g}"]
    nl = "\n"
    return f"""* setfilt bench: {'positive' if pol > 0 else 'negative'} pulse of {width * 1e12:.1f} ps
{head}
.include {netlist}
VDD vdd 0 {vdd}
VSS vss 0 0
VA a 0 PWL(0 {lo} {T0:.6g} {lo} {T0 + edge:.6g} {hi} {t1:.6g} {hi} {t2:.6g} {lo})
X1 a y vdd vss {CELL}
CL y 0 {cload:.6g}
.tran 5p {stop:.6g}
.control
run
{nl.join(meas)}
.endc
.end
"""


# LIBERTY LIMITS

class LimitsError(ValueError):
    pass


@dataclass(frozen=True)
class Limits:
    slew: float    # s, A's max_transition as the Liberty gives it
    edge: float    # s, the whole straight ramp (0-100 %) that has that slew
    cload: float   # F, Y's max_capacitance


def liberty_limits(path, cell=CELL, inp="A", out="Y"):
    """A's max_transition (else the library's default_max_transition) and Y's max_capacitance in
    the Liberty at path, with the whole ramp that the library's slew thresholds and
    slew_derate_from_library make of that transition. LimitsError when any is missing or unread."""
    try:
        lib = liberty.read(path)
        units = liberty.units(lib)
        pins = liberty.pins(liberty.cell(lib, cell))
        for p in (inp, out):
            if p not in pins:
                raise LimitsError(f"{path}: cell {cell} has no pin {p}")
        slew = liberty.attr_float(pins[inp], "max_transition")
        if slew is None:
            slew = liberty.attr_float(lib, "default_max_transition")
        cap = liberty.attr_float(pins[out], "max_capacitance")
        keys = [f"slew_{side}_threshold_pct_{edge}" for side in ("lower", "upper")
                for edge in ("rise", "fall")] + ["slew_derate_from_library"]
        th = {k: liberty.attr_float(lib, k) for k in keys}
        pf = units.need("pf")
    except liberty.LibertyError as e:
        raise LimitsError(str(e)) from None
    missing = [k for k, v in [(f"{inp} max_transition", slew), (f"{out} max_capacitance", cap)]
               + list(th.items()) if v is None]
    if missing:
        raise LimitsError(f"{path}: no {', '.join(missing)} for {cell}")
    lower, upper = th["slew_lower_threshold_pct_rise"], th["slew_upper_threshold_pct_rise"]
    if (th["slew_lower_threshold_pct_fall"], th["slew_upper_threshold_pct_fall"]) != (lower, upper):
        raise LimitsError(f"{path}: rise and fall slew thresholds differ; the bench drives both "
                          f"edges with one ramp")
    span = (upper - lower) / 100
    derate = th["slew_derate_from_library"]
    if not (0 < span <= 1 and derate > 0 and slew > 0 and cap > 0):
        raise LimitsError(f"{path}: unusable limits for {cell}: thresholds {lower:g} to {upper:g} %, "
                          f"derate {derate:g}, max_transition {slew:g}, max_capacitance {cap:g}")
    slew_s = slew * units.ns * 1e-9
    return Limits(slew_s, slew_s * derate / span, cap * pf * 1e-12)


class Bench:
    """One corner: head is the deck's header text, netlist the path of the cell's netlist."""

    def __init__(self, head, netlist, vdd, folder, sample=False):
        self.head, self.netlist, self.vdd = head, str(Path(netlist).resolve()), float(vdd)
        self.folder, self.sample, self.n = Path(folder), sample, 0

    def pulse(self, width, pol, timing=False, edge=EDGE, cload=CLOAD):
        """(followed, rejected, figures) for one pulse."""
        self.n += 1
        want = ["yext", "ystart"] + (["tda", "tdy", "tdb", "tdz", "eq"] if timing else [])
        f = spice.run(deck(self.head, self.netlist, self.vdd, width, pol, timing, edge, cload),
                      self.folder, f"p{self.n:03d}", want)
        v = self.vdd
        rest = f["ystart"]
        if pol > 0 and rest > 0.1 * v or pol < 0 and rest < 0.9 * v:
            raise spice.SimError(f"Y idles at {rest:.3f} V before the pulse, not at its rail "
                                 f"({self.folder / f'p{self.n:03d}.log'})")
        if pol > 0:
            return f["yext"] > 0.9 * v, f["yext"] < 0.1 * v, f
        return f["yext"] < 0.1 * v, f["yext"] > 0.9 * v, f

    def width(self, pol, upper, known=None):
        """Widest pulse of polarity pol (s) that leaves Y within 10 % of its rail (a Search
        between 0 and upper), or None when even the pulse of width upper is rejected ("> upper").
        known: {width: rejected} of pulses of this polarity already run."""
        known = known or {}
        s = Search(upper, BISECT)
        while (w := s.next()) is not None:
            s.tell(w, known[w] if w in known else self.pulse(w, pol)[1])
        return s.below()


class Search:
    """Bisection for a threshold width between 0 and upper. A pulse is told as short (on the
    short side: rejected, for a rejection width; not followed, for a pass width) or not. After
    `steps` mids, when every one was short, the pulse of width upper itself is asked for: short
    there too leaves the threshold unmeasured ("> upper", None), else it lies in the last step
    below upper."""

    def __init__(self, upper, steps):
        self.lo, self.hi, self.upper, self.left = 0.0, float(upper), float(upper), steps
        self.seen_long = False       # a pulse on the long side was seen
        self.asked_upper = False

    def next(self):
        """The next width to run, or None when the search is over."""
        if self.left:
            return (self.lo + self.hi) / 2
        if not (self.seen_long or self.asked_upper):
            return self.upper
        return None

    def tell(self, width, short):
        if width != self.next():
            raise ValueError(f"told {width!r}, asked for {self.next()!r}")
        if self.left:
            self.left -= 1
        else:
            self.asked_upper = True
        if short:
            self.lo = width
        else:
            self.hi, self.seen_long = width, True

    def below(self):
        """The widest short pulse seen under the threshold: a rejection width (None: "> upper")."""
        return self.lo if self.seen_long else None

    def above(self):
        """The narrowest long pulse seen: a pass width (None: "> upper")."""
        return self.hi if self.seen_long else None


def least_width(widths, upper):
    """The least of per-polarity widths (None: "> upper"), or None when it is not known: a
    measured width below upper is the least whatever the "> upper" ones are."""
    known = [w for w in widths if w is not None]
    if not known:
        return None
    m = min(known)
    if len(known) < len(widths) and not m < upper:
        return None
    return m


def greatest_width(widths):
    """The greatest of per-polarity widths; None ("> upper") when any is."""
    if any(w is None for w in widths):
        return None
    return max(widths)


def measure(b, width_s, factor, limits=None):
    """Figures of one corner, W = set.width_ps and P = set.pass_factor x W (in s, W given as
    width_s):
    reject_ok        1 when a pulse of W, of either polarity, leaves Y within 10 % of its rail
    reject_peak_mv   the largest move of Y from its rail during those two pulses, mV
    pass_ok          1 when a pulse of P, of either polarity, takes Y within 10 % of the other
                     rail and neither polarity's width is "> U"
    width_pos_ps, width_neg_ps   rejection width of one polarity, the widest pulse that leaves Y
                     within 10 % of its rail: a Search of BISECT steps between 0 and U = 2 P,
                     whose first mid is the pass pulse itself; None when the pulse of U is
                     rejected too ("> U", never a number; U kept as search_upper_ps)
    width_ps         the lesser polarity (least_width), on which the rejection is judged
    width_max_ps     the greater polarity (greatest_width), on which the pass is judged; "> U"
                     when either is
    pass_limits_ok   given limits (Limits, from the cell's Liberty): 1 when a pulse of P, of
                     either polarity, its edges at A's max_transition and Y loaded by its
                     max_capacitance, takes Y within 10 % of the other rail
    pass_limits_pos_pct, pass_limits_neg_pct   how far Y moved in those two pulses, % of VDD
    delay_ps         A to Y, 50 % to 50 %, worst of both edges, for a LONG pulse
    energy_fj        energy from VDD over one positive LONG pulse (Y up and down), fJ
    A mismatch sample (b.sample) gives reject_ok, reject_peak_mv and pass_ok only, with no
    width search behind pass_ok."""
    out = {}
    short = [b.pulse(width_s, pol) for pol in (1, -1)]
    rej = [r[1] for r in short]
    # Y's excursion from its rail in the set.width_ps pulses: an analog figure beside the count,
    # so that mismatch samples show their spread
    out["reject_peak_mv"] = max(abs(r[2]["yext"] - r[2]["ystart"]) for r in short) * 1e3
    pas_width = width_s * factor
    pas = [b.pulse(pas_width, pol) for pol in (1, -1)]
    out["reject_ok"] = int(all(rej))
    out["pass_ok"] = int(all(p[0] for p in pas))
    if b.sample:
        return out
    if limits is not None:
        out.update(pass_at(b, pas_width, limits.edge, limits.cload))
    upper = 2 * pas_width
    w = [b.width(pol, upper, {pas_width: p[1]}) for pol, p in zip((1, -1), pas)]
    if greatest_width(w) is None:
        out["pass_ok"] = 0
    ps = [None if x is None else x * 1e12 for x in w + [least_width(w, upper), greatest_width(w)]]
    out["width_pos_ps"], out["width_neg_ps"], out["width_ps"], out["width_max_ps"] = ps
    out["search_upper_ps"] = upper * 1e12
    delays, energy = [], None
    for pol in (1, -1):
        f = b.pulse(LONG, pol, timing=True)[2]
        delays += [f["tdy"] - f["tda"], f["tdz"] - f["tdb"]]
        if pol > 0:
            energy = -f["eq"] * b.vdd
    out["delay_ps"] = max(delays) * 1e12
    out["energy_fj"] = energy * 1e15
    return out


def pass_at(b, width, edge, cload):
    """pass_limits_ok and how far Y moved (% of VDD) for a pulse of width, both polarities, with
    A's edges of edge (0-100 %) and Y loaded by cload."""
    if width < edge:
        raise ValueError(f"the {width * 1e12:.1f} ps pass pulse is shorter than the "
                         f"{edge * 1e12:.1f} ps ramp of the Liberty's max_transition")
    held = [b.pulse(width, pol, edge=edge, cload=cload) for pol in (1, -1)]
    out = {"pass_limits_ok": int(all(h[0] for h in held))}
    for name, h in zip(("pos", "neg"), held):
        out[f"pass_limits_{name}_pct"] = abs(h[2]["yext"] - h[2]["ystart"]) / b.vdd * 100
    return out


def _spec_value(name):
    """set.* of the spec: a corner param of the configuration (SIGNOFF_SET_WIDTH_PS), else the
    default spec's value (spec/default.yaml, read from the project's root)."""
    v = os.environ.get(f"SIGNOFF_{name.upper()}")
    if v not in (None, ""):
        return float(v)
    import yaml
    key = name.split("_", 1)[1]
    return float(yaml.safe_load(Path("spec/default.yaml").read_text())["set"][key])


def main():
    """Under signoff: $SIGNOFF_HEADER and $SIGNOFF_NETLIST, SIGNOFF_VDD, works in $SIGNOFF_DIR;
    set.* from SIGNOFF_SET_WIDTH_PS / SIGNOFF_SET_PASS_FACTOR when the configuration gives them
    as corner params, else from spec/default.yaml; the limits of the pass at the Liberty's range
    from lib/juxel_$SIGNOFF_CORNER.lib (not read for a mismatch sample). Exit 0 with the figures
    printed, 1 with one line on stderr when any run fails or the Liberty's limits cannot be read
    (a failed run is never a figure)."""
    env = spice.signoff_env()
    if not env:
        print("setfilt: run by signoff (needs SIGNOFF_HEADER and SIGNOFF_NETLIST); "
              "elsewhere use juxel.loop", file=sys.stderr)
        return 2
    head_path, netlist = env
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        sample = bool(os.environ.get("SIGNOFF_SEED"))
        b = Bench(f".include {head_path}", netlist, vdd, folder, sample)
        limits = None if sample else liberty_limits(LIB.format(corner=os.environ["SIGNOFF_CORNER"]))
        out = measure(b, _spec_value("set_width_ps") * 1e-12, _spec_value("set_pass_factor"), limits)
    except (spice.SimError, KeyError, ValueError, OSError) as e:
        print(f"setfilt: FAIL: {e}", file=sys.stderr)
        return 1
    for line in report(out):
        print(line)
    return 0


def report(out):
    """Printed lines of measure()'s figures: "name = number", and for a "> U" width a text line
    that signoff's figure pattern does not read."""
    lines = []
    upper = out.get("search_upper_ps")
    for k, v in out.items():
        if k == "search_upper_ps":
            continue
        if v is None:
            name = k.removesuffix("_ps")
            what = "both polarities; " if k == "width_ps" else ""
            lines.append(f"{name} > {upper:g} ps ({what}upper end of the search; "
                         f"not a measured width)")
        else:
            lines.append(f"{k} = {v:.6g}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
