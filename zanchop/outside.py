"""Runs kept outside CI, written to a record in docs/

`python3 -m zanchop.outside crossings` runs each block's shortest bench at the crossing corners of
benches/outside.toml; `python3 -m zanchop.outside long` runs the gain bench's circuit for 250 ms at
typ. Each writes every line that signoff printed, failures included, with the run's date, to its
record: docs/crossings.md or docs/long-run.md. The records are generated files. The crossings'
record opens with a summary of each bench's exit and the rows that signoff judged, taken from its
"row NAME, STATUS: ..." lines; a row line that cannot be read counts as a failure.
"""

import datetime
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "benches/outside.toml"
CROSSINGS = "ff_1v08_hot,ss_1v32_hot,tt_passives_wcs,tt_passives_bcs"

# each block's shortest bench, with the blocks it judges
RUNS = {
    "crossings": [
        ("bias", "bias (vcm, supply current, vcm settling)", ["bias", "--corner", CROSSINGS]),
        ("pseudores", "pseudores (feedback pseudo-resistor)", ["pseudores", "--corner", CROSSINGS]),
        ("comparator", "comparator", ["comparator", "--corner", CROSSINGS]),
        ("calreset", "clkgen (phases under cal)", ["calreset", "--corner", CROSSINGS]),
        ("trim", "core and trim dac, open loop", ["trim", "--corner", CROSSINGS, "--samples", "0"]),
        ("stability", "core, closed loop with the choppers held", ["stability", "--corner", CROSSINGS]),
        ("startup", "whole channel from the supply ramp", ["startup", "--corner", CROSSINGS]),
        ("servo", "dc servo alone", ["servo", "--corner", CROSSINGS]),
    ],
    "long": [
        ("gain", "gain bench's circuit, 250 ms", ["gain", "--corner", "typ", "--at", "tstop=250m"]),
    ],
}
CORNERS = {"crossings": CROSSINGS.replace(",", ", "), "long": "typ"}
RECORDS = {"crossings": "docs/crossings.md", "long": "docs/long-run.md"}
# records that open with a summary of the benches' exits and rows
SUMMARISED = {"crossings"}
# signoff's verdict on one row: "row NAME, STATUS: FIGURE (LIMIT) at CORNER; SPREAD"
ROW = re.compile(r"^row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<figure>.*)$")
TITLES = {
    "crossings": "Crossings of the specification's ranges",
    "long": "Long transient of the gain bench's circuit",
}


def run_bench(arguments):
    """Run one signoff sim and return its exit code, wall time and printed lines."""
    command = ["signoff", "sim", CONFIG, *arguments]
    print("running", " ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    seconds = time.monotonic() - start
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return result.returncode, seconds, lines


def rows(lines):
    """signoff's row verdicts among a bench's lines, as (name, status, figure); a line that starts
    with "row " and does not read as one is returned with status "unread"."""
    found = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if match:
            found.append((match["name"], match["status"].strip(), match["figure"].strip()))
        else:
            found.append((line, "unread", ""))
    return found


def met(status):
    """A row's status counts as met only when signoff says met."""
    words = status.split()
    return bool(words) and words[0] == "met"


def summary(kind, results):
    """The summary of a record: a table of each bench's exit, wall time and rows, then a verdict."""
    out = ["## Summary", "",
           "Taken from the lines below: each bench's exit and signoff's verdict on each row it judged, "
           f"the worst of the corners run ({CORNERS[kind]}).", "",
           "| bench | exit | wall time | row | status | worst figure (limit) at corner; spread |",
           "|---|---|---|---|---|---|"]
    failed = []
    for (bench, _, _), (code, seconds, lines) in zip(RUNS[kind], results):
        if code != 0:
            failed.append(f"{bench} exited {code}")
        verdicts = rows(lines)
        for name, status, figure in verdicts:
            if not met(status):
                failed.append(f"{bench}: row {name} {status}")
        shown = verdicts or [("none", "no row judged", "figures printed below only")]
        for index, (name, status, figure) in enumerate(shown):
            first = index == 0
            out.append(f"| {bench if first else ''} | {code if first else ''} | {f'{seconds:.0f} s' if first else ''} "
                       f"| {name} | {status} | {figure} |")
    out.append("")
    if failed:
        out.append("Not all passed: " + "; ".join(failed) + ".")
    else:
        out.append(f"Every bench exited 0 and every row was met at the corners run ({len(results)} benches).")
    return out + [""]


def record(kind, results, today):
    """The markdown record of one kind of run."""
    out = [f"# {TITLES[kind]}", "",
           f"Generated by `python3 -m zanchop.outside {kind}` (`make {kind}`) on {today}, with the configuration's netlists (the core extracted, every other block as its schematic), "
           f"with `signoff sim {CONFIG}`. Every line that signoff printed is kept, failures included.", ""]
    if kind in SUMMARISED:
        out += summary(kind, results)
    for (bench, what, arguments), (code, seconds, lines) in zip(RUNS[kind], results):
        out += [f"## {bench}: {what}", "",
                f"`signoff sim {CONFIG} {' '.join(arguments)}`, exit {code}, {seconds:.0f} s", "", "```"]
        out += lines
        out += ["```", ""]
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in RUNS:
        print(f"usage: python3 -m zanchop.outside {{{'|'.join(RUNS)}}}", file=sys.stderr)
        return 2
    kind = argv[0]
    today = datetime.date.today().isoformat()
    results = [run_bench(arguments) for _, _, arguments in RUNS[kind]]
    Path(RECORDS[kind]).write_text(record(kind, results, today) + "\n")
    print(f"wrote {RECORDS[kind]}")
    return 0 if all(code == 0 for code, _, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
