"""Writes the benches' clock sources as explicit PWL corners.

ngspice's periodic PULSE source finds its place in the period by subtracting the delay and whole
periods from the time; after the time crosses a power of two in seconds, the rounding of that
remainder made the source ask for a breakpoint a few ulps from the present time, and the run stopped
with 'Timestep too small' at the next edge (docs/notes/reference-line-stall.md). Each corner of a
PWL source is its own breakpoint, met exactly. This script rewrites, in each bench, the lines
between the markers '* clock <name>: written by python3 -m zanchop.clocks' and '* end of clock'.

A bench may also ask for step control on its edges (REFINE): each edge up to a given time is written
as equal pieces of the same ramp, followed by corners every 1 ns on the flat level while the clock
generator's delayed phases switch. The waveform is the same; ngspice starts after each corner at a
tenth of the next segment and at most doubles its step, so no step crosses a gate's threshold or a
phase driver's switching at more than about 0.4 ns. With one piece per edge the steps across the
threshold were up to 3 ns and Newton ran out of iterations there at every falling edge at
slow_cold; where its iterate reached NaN in the transistor model, the gain run stopped (note
"Stops at digital edges: a NaN after long steps across a threshold").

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
    "zstep": [("vclk", "clksrc 0", CHOPPER, None, ("until", 6.6e-3))],
    "channel": [("vclk", "clksrc 0", CHOPPER, None, ("until", 29e-3)),
                ("v32k", "c32src 0", FSM, None, ("periods", 98))],
    "cmrr": [("vclk", "clksrc 0", CHOPPER, None, ("until", 26e-3)),
             ("v32k", "c32src 0", FSM, None, ("periods", 98))],
    "eoffset": [("vclk", "clksrc 0", CHOPPER, None, ("until", 30.5e-3))],
    "power": [("vclk", "clksrc 0", CHOPPER, None, ("until", 3.05e-3))],
    "startup": [("vclk", "clksrc 0", CHOPPER, 0.0, ("until", 600e-6)),
                ("v32k", "c32src 0", FSM, 0.0, ("until", 600e-6))],
}

# source: step control on its edges that start before 'until' (the sign-off record; the gain bench's
# 250 ms long run keeps single-piece edges after it, which keeps the deck near 170 kB): 'pieces' equal
# pieces of each ramp, then 'settle' corners 1 ns apart after each edge (the delayed phases switch 10 to
# 18 ns after an edge's start over the three corners)
REFINE = {
    ("gain", "vclk"): dict(until=30.6e-3, pieces=10, settle=25),
}
SETTLE_STEP = 1e-9


def edge_corners(t, edge, rising, refine=None):
    """Corners of one edge starting at t, after its first corner: the far end alone, or with refine
    the ramp in equal pieces and the settle corners on the level reached."""
    end = "{vdd}" if rising else "0"
    if not refine or t > refine["until"]:
        return [(t + edge, end)]
    n = refine["pieces"]
    points = []
    for j in range(1, n):
        fraction = j / n if rising else (n - j) / n
        points.append((t + j * edge / n, f"{{{fraction:.6g}*vdd}}"))
    points.append((t + edge, end))
    points += [(t + edge + k * SETTLE_STEP, end) for k in range(1, refine["settle"] + 1)]
    return points


def corners(clock, delay=None, until=None, periods=None, refine=None):
    """(time, level) corners of a clock that starts low: rising at delay + k period, edges of
    clock['edge'], high for clock['high']; whole periods until the time given, or a count. refine
    (a REFINE entry) adds step control on the edges that start up to refine['until']."""
    d = clock["delay"] if delay is None else delay
    per, high, edge = clock["period"], clock["high"], clock["edge"]
    if (until is None) == (periods is None):
        raise ValueError("give the record's end or a number of periods")
    if refine and (refine["pieces"] < 1 or refine["settle"] * SETTLE_STEP >= high):
        raise ValueError("refine: at least one piece, and the settle corners within the level")
    points = [] if d == 0 else [(0.0, "0")]
    k = 0
    while (periods is not None and k < periods) or (until is not None and d + k * per <= until):
        t = d + k * per
        points.append((t, "0"))
        points += edge_corners(t, edge, True, refine)
        points.append((t + edge + high, "{vdd}"))
        points += edge_corners(t + edge + high, edge, False, refine)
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


def block_one(name, nodes, clock, delay, spec, refine=None):
    kind, value = spec
    pts = corners(clock, delay, until=value if kind == "until" else None,
                  periods=value if kind == "periods" else None, refine=refine)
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
    blocks = iter(block_one(*entry, refine=REFINE.get((bench, entry[0]))) for entry in BENCHES[bench])
    return pattern.sub(lambda m: next(blocks), text)


def main(root="."):
    for bench in BENCHES:
        path = Path(root) / "benches" / f"{bench}.sp"
        text = path.read_text()
        path.write_text(rewrite(text, bench))
    return 0


if __name__ == "__main__":
    sys.exit(main())
