# Control logic bench and power-up test in Icarus

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCHES = {"bench": ("kabrbl_ctrl_tb", "rtl/kabrbl_ctrl_tb.sv"),
               "reset": ("kabrbl_ctrl_reset_tb", "rtl/kabrbl_ctrl_reset_tb.sv")}
VIEWS = {"rtl": "rtl/kabrbl_ctrl.sv", "netlist": "build/netlist/kabrbl_ctrl.v"}
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SUMMARY_START = {"bench": "bench summary:", "reset": "reset summary:"}
SUMMARY = {"bench": re.compile(r"bench summary: checks (\d+), failures (\d+)"),
           "reset": re.compile(r"reset summary: samples (\d+), unknown (\d+)")}
SHOWN_LINES = 5


class LogicError(RuntimeError):
    pass


def parse_summary(text, testbench):
    """(checks or samples, failures or unknown bits) from the one summary line of a run."""
    start = SUMMARY_START[testbench]
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(start)]
    if not lines:
        raise LogicError(f"no '{start}' line: the simulation ended early")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} '{start}' lines, one expected")
    match = SUMMARY[testbench].fullmatch(lines[0])
    if not match:
        raise LogicError(f"unreadable summary {lines[0]!r}")
    count, result = int(match.group(1)), int(match.group(2))
    if count == 0:
        raise LogicError(f"the {testbench} testbench checked nothing")
    return count, result


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    models = [folder / "sg13g2_stdcell.v"]
    if not models[0].is_file():
        raise LogicError(f"no cell models at {models[0]}")
    if (folder / "sg13g2_udp.v").is_file():
        models.append(folder / "sg13g2_udp.v")
    return models


def simulate(testbench, view, out, root=ROOT):
    """Compile and run one testbench on one view, and return its summary."""
    top, source = TESTBENCHES[testbench]
    design = root / VIEWS[view]
    if not design.is_file():
        raise LogicError(f"{design} is missing (make netlists writes the netlist)")
    name = f"{testbench}_{view}"
    program = out / f"{name}.vvp"

    # Compile with the kit's cell models, which both views instantiate
    print(f"logic: compiling the {testbench} testbench on the {view}", flush=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), str(root / source), str(design)]
    command += [str(path) for path in cell_models()]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (out / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog exited with {compiled.returncode}, "
                         f"see {out / (name + '.compile.log')}")

    # Run it and read its summary
    print(f"logic: running the {testbench} testbench on the {view}", flush=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=out)
    (out / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}, see {out / (name + '.log')}")
    shown = [line for line in run.stdout.splitlines()
             if ("FAIL" in line or "unknown" in line) and "summary" not in line]
    for line in shown[:SHOWN_LINES]:
        print(f"logic: {view}: {line}")
    try:
        return parse_summary(run.stdout, testbench)
    except LogicError as error:
        raise LogicError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the control logic testbenches in Icarus.")
    parser.add_argument("out", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: give a run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        failures = unknown = 0
        for view in VIEWS:
            checks, failed = simulate("bench", view, out)
            print(f"logic: bench on the {view}: {checks} checks, {failed} failed", flush=True)
            samples, unknown_bits = simulate("reset", view, out)
            print(f"logic: reset test on the {view}: {samples} samples, "
                  f"{unknown_bits} output bits unknown", flush=True)
            failures += failed
            unknown += unknown_bits
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
