"""Writes the benches' clock sources as explicit PWL corners.

ngspice's periodic PULSE source finds its place in the period by subtracting the delay and whole
periods from the time; after the time crosses a power of two in seconds, the rounding of that
remainder made the source ask for a breakpoint a few ulps from the present time, and the run stopped
with 'Timestep too small' at the next edge (docs/notes/reference-line-stall.md). Each corner of a
PWL source is its own breakpoint, met exactly. This script rewrites, in each bench, the lines
between the markers '* clock <name>: written by python3 -m zanchop.clocks' and '* end of clock'.

Run: python3 -m zanchop.clocks (from the project's root).
"""
import re
import sys
from pathlib import Path

CHOPPER = dict(delay=61.03515625e-6, period=1 / 2048, high=244.133174419403076171875e-6, edge=7.450580596923828125e-9)
FSM = dict(delay=3.814697265625e-6, period=1 / 32768, high=15.251338481903076171875e-6, edge=7.450580596923828125e-9)

# bench: [(source, nodes, clock, delay if not the clock's, ("until", record end) or ("periods", count))]
BENCHES = {
    "gain": [("vclk", "clksrc 0", CHOPPER, None, ("until", 250.5e-3))],
    "band": [("vclk", "clksrc 0", CHOPPER, None, ("until", 28e-3))],
    "zin": [("vclk", "clksrc 0", CHOPPER, None, ("until", 23e-3))],
    "channel": [("vclk", "clksrc 0", CHOPPER, None, ("until", 29e-3)),
                ("v32k", "c32src 0", FSM, None, ("periods", 98))],
    "cmrr": [("vclk", "clksrc 0", CHOPPER, None, ("until", 26e-3)),
             ("v32k", "c32src 0", FSM, None, ("periods", 98))],
    "eoffset": [("vclk", "clksrc 0", CHOPPER, None, ("until", 30.5e-3))],
    "power": [("vclk", "clksrc 0", CHOPPER, None, ("until", 3.05e-3))],
    "startup": [("vclk", "clksrc 0", CHOPPER, 0.0, ("until", 600e-6)),
                ("v32k", "c32src 0", FSM, 0.0, ("until", 600e-6))],
}


def corners(clock, delay=None, until=None, periods=None):
    """(time, level) corners of a clock that starts low: rising at delay + k period, edges of
    clock['edge'], high for clock['high']; whole periods until the time given, or a count."""
    d = clock["delay"] if delay is None else delay
    per, high, edge = clock["period"], clock["high"], clock["edge"]
    if (until is None) == (periods is None):
        raise ValueError("give the record's end or a number of periods")
    points = [] if d == 0 else [(0.0, "0")]
    k = 0
    while (periods is not None and k < periods) or (until is not None and d + k * per <= until):
        t = d + k * per
        points += [(t, "0"), (t + edge, "{vdd}"), (t + edge + high, "{vdd}"), (t + 2 * edge + high, "0")]
        k += 1
    return points


def source_lines(name, nodes, points, width=100):
    words = [f"{t:.17g} {v}" for t, v in points]
    lines, line = [], f"{name} {nodes} pwl("
    for w in words:
        if len(line) + len(w) + 2 > width:
            lines.append(line.rstrip())
            line = "+ "
        line += w + " "
    lines.append(line.rstrip() + ")")
    return lines


def block_one(name, nodes, clock, delay, spec):
    kind, value = spec
    pts = corners(clock, delay, until=value if kind == "until" else None,
                  periods=value if kind == "periods" else None)
    return "\n".join([f"* clock {name}: written by python3 -m zanchop.clocks"]
                     + source_lines(name, nodes, pts) + ["* end of clock"]) + "\n"


def rewrite(text, bench):
    """The bench's text with each clock block written anew."""
    pattern = re.compile(r"^\* clock (\w+): written by python3 -m zanchop\.clocks\n.*?^\* end of clock\n",
                         re.S | re.M)
    found = pattern.findall(text)
    names = [entry[0] for entry in BENCHES[bench]]
    if found != names:
        raise ValueError(f"{bench}: clock blocks {found}, expected {names}")
    blocks = iter(block_one(*entry) for entry in BENCHES[bench])
    return pattern.sub(lambda m: next(blocks), text)


def main(root="."):
    for bench in BENCHES:
        path = Path(root) / "benches" / f"{bench}.sp"
        text = path.read_text()
        path.write_text(rewrite(text, bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
