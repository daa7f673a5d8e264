import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOWS = ROOT / "flow"
# Threads of each flow. The filter's detailed routing outlasts the modulator's runs in CI, and
# it is the one run left once they end, so it takes every core of the CI machine.
CORES = {"cal_ctrl": 2, "decim": 8}
DESIGNS = list(CORES)
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
SIZE_NAMES = ["cells", "cell_area_um2", "registers"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class FlowError(RuntimeError):
    """A flow step that failed or left out a report."""


def run_flow(design, flow_home, work):
    # Stale results would let make skip a stage, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "make.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOWS / design / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES[design]}"] + STAGES
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"make exited with {result.returncode}, see {log}")
    folder = Path("ihp-sg13g2", design, "base")
    return work / "results" / folder, work / "logs" / folder


def route_violations(logs):
    # Counted after detailed routing, before the fill step
    report = logs / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"no routing report {report}")
    value = json.loads(report.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise FlowError(f"{report}: no integer detailedroute__route__drc_errors")
    return value


def read_timing(design, results, work):
    for name in ["6_final.odb", "6_final.spef"]:
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    log = work / "timing.log"
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(FLOWS / design / f"{design}.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOWS / "common" / "timing.tcl")],
                            capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad timing exited with {result.returncode}, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{log}: {line!r} is no number") from None
        # OpenSTA gives about 1e30 where nothing is constrained
        if not math.isfinite(value) or ("slack" in match.group(1) and abs(value) > 1e6):
            raise FlowError(f"{log}: {line!r} is out of range")
        figures[match.group(1)] = value
    wanted = [f"{kind}_slack_{corner}_ns" for kind in ["setup", "hold"] for corner in CORNERS] + SIZE_NAMES
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise FlowError(f"{log}: no {', '.join(missing)}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in DESIGNS:
        print(f"usage: python3 -m reuna.flow {{{'|'.join(DESIGNS)}}}", file=sys.stderr)
        return 2
    design = argv[0]
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        print("error: FLOW_HOME does not hold the OpenROAD flow", file=sys.stderr)
        return 1
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / f"{design}_flow")).resolve() / "flow"

    start = time.monotonic()
    try:
        results, logs = run_flow(design, Path(flow_home), work)
        violations = route_violations(logs)
        timing = read_timing(design, results, work)
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    children = os.times()
    print(f"flow took {time.monotonic() - start:.0f} s wall and "
          f"{children.children_user + children.children_system:.0f} s CPU", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(timing[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(timing[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {int(timing['cells'])}")
    print(f"cell_area_um2 = {timing['cell_area_um2']:.1f}")
    print(f"registers = {int(timing['registers'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
