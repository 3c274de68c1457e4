"""Calibration FSM through the kit's stock OpenROAD flow, timed at the slow and fast corners"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
NICKNAME = "zanchop_fsm"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SLACK = re.compile(r"^(setup|hold)_slack_ns = (\S+)$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


def flow(work):
    """Run the stock flow from synthesis to the final database."""
    print("running the stock flow", flush=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"ZANCHOP_ROOT={ROOT}", f"WORK_HOME={work}"]
    # the stock flow is its own make: a parent make's flags (a -j jobserver, --output-sync)
    # must not reach it, or it reads them as its own and stops at its first SDC target
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=work, env=env)
    if result.returncode != 0:
        raise RuntimeError(f"the flow exited with {result.returncode}; see {work / 'flow.log'}")
    return work / "results" / PLATFORM / NICKNAME / "base", work / "reports" / PLATFORM / NICKNAME / "base"


def timing(results, corner, library):
    """Worst setup and hold slack in ns at one corner, from OpenSTA with a 5% derate."""
    print(f"timing the routed FSM at the {corner} corner", flush=True)
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    env = dict(os.environ, FSM_ODB=str(results / "6_final.odb"), FSM_LIB=str(platform / library),
               FSM_SDC=str(results / "6_final.sdc"), FSM_SPEF=str(results / "6_final.spef"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                            capture_output=True, text=True, env=env)
    if result.returncode != 0:
        raise RuntimeError(f"OpenSTA at the {corner} corner exited with {result.returncode}:\n{result.stderr}")
    found = dict((kind, value) for kind, value in SLACK.findall(result.stdout))
    if set(found) != {"setup", "hold"}:
        raise RuntimeError(f"OpenSTA at the {corner} corner printed no slack:\n{result.stdout}")
    # OpenSTA reports in seconds
    return {kind: 1e9 * float(value) for kind, value in found.items()}


def violations(reports):
    """Routing violations left in the detailed router's report."""
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise RuntimeError(f"{report} is missing")
    text = report.read_text()
    count = len(VIOLATION.findall(text))
    if text.strip() and count == 0:
        raise RuntimeError(f"{report} is not empty but names no violation type")
    return count


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        results, reports = flow(work)
        slacks = [timing(results, corner, library) for corner, library in CORNERS.items()]
        count = violations(reports)
    except (RuntimeError, KeyError, ValueError, FileNotFoundError) as error:
        print(f"fsm flow failed: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks):.6g}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks):.6g}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
