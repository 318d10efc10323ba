#!/usr/bin/env python3
# kabrbl_ctrl through OpenROAD-flow-scripts

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kabrbl_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
RESULT = re.compile(r"^flow result: (\w+) (\S+)$", re.M)
RESULTS = ("setup_slack", "hold_slack", "unrouted_nets", "antenna_violations")
STAGE = re.compile(r"Running (\S+), stage (\S+)")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(RuntimeError):
    pass


def run_orfs(flow_home, work):
    """Run the stock flow up to its final report, printing each stage as it starts."""
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", str(target)]
    log = work / "flow.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            match = STAGE.search(line)
            if match:
                print(f"flow: stage {match.group(2)}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise FlowError(f"the flow exited with {process.returncode}, see {log}")


def count_violations(report, log):
    """Violations that the detailed router left, from the text of its report and of its log."""
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type"))
    counts = DRT_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return max(listed, int(counts[-1]))


def route_violations(work):
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"the detailed router left no {report.name} or {log.name}")
    return count_violations(report.read_text(), log.read_text())


def read_results(text, corner):
    """Slacks and counts that the timing script printed for one corner."""
    values = {}
    for name, value in RESULT.findall(text):
        if name in values:
            raise FlowError(f"{name} is printed twice at the {corner} corner")
        try:
            values[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} {value!r} at the {corner} corner is not a number") from None
    missing = sorted(set(RESULTS) - set(values))
    if missing:
        raise FlowError(f"timing at the {corner} corner gives no {', '.join(missing)}")
    for name in ("setup_slack", "hold_slack"):
        if not abs(values[name]) < 1e20:
            raise FlowError(f"no constrained path gives a {name.replace('_', ' ')} at the {corner} corner")
    return values


def time_corner(work, flow_home, corner):
    """Slacks, unrouted nets and antenna violations with one corner's Liberty alone."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    environment = dict(os.environ,
                       FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"),
                       FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / CORNERS[corner]))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIBERTY"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    log = work / f"timing_{corner}.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "report.tcl")],
                             stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=work)
    if run.returncode != 0:
        raise FlowError(f"timing at the {corner} corner exited with {run.returncode}, see {log}")
    return read_results(log.read_text(), corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place, route and time kabrbl_ctrl.")
    parser.add_argument("out", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(folder).resolve() / "orfs"

    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        for tool in ("make", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH")

        # Start from an empty folder, so that make rebuilds every stage
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        print(f"flow: running the flow in {work}", flush=True)
        run_orfs(flow_home, work)

        # Time each corner alone, then add the nets left unrouted or over the antenna rule
        timing = {corner: time_corner(work, flow_home, corner) for corner in CORNERS}
        drc = route_violations(work)
        unrouted = int(max(values["unrouted_nets"] for values in timing.values()))
        antenna = int(max(values["antenna_violations"] for values in timing.values()))
        print(f"flow: {drc} routing rule violations, {unrouted} unrouted nets, "
              f"{antenna} antenna violations", flush=True)
        violations = drc + unrouted + antenna
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, values in timing.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack']:.3f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
