"""Sequencer through the stock OpenROAD flow for sky130hd, and its routed timing at the slow and fast Liberty corners."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = "olesig_sequencer"
PLATFORM = "sky130hd"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / f"{DESIGN}.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
LIBRARY = "sky130_fd_sc_hd"

# The cold slow corner is slower than the hot one in this library, and the fast corner is cold too
CORNER_LIBS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}

# Cells with no logic function
PHYSICAL_CELLS = re.compile(r"__(tapvpwrvgnd|fill|decap|diode)_")


class FlowError(RuntimeError):
    pass


def liberty(corner, pdk_root):
    return pathlib.Path(pdk_root) / "sky130A" / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{CORNER_LIBS[corner]}.lib"


def figures(text, names):
    """name = number lines, each of the given names present exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            found[name] = float(match.group(2))
        except ValueError:
            raise FlowError(f"{line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the output")
    return found


def route_violations(report_text, log_text):
    """DRC markers left by the detailed router, with its own final count as a cross-check."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router printed no count of violations")
    markers = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if markers != int(counts[-1]):
        raise FlowError(f"the DRC report holds {markers} markers, the router counted {counts[-1]}")
    return markers


def antenna_violations(log_text):
    """Net and pin violations of the last antenna check in a log."""
    nets = re.findall(r"Found (\d+) net violations", log_text)
    pins = re.findall(r"Found (\d+) pin violations", log_text)
    if not nets or not pins:
        raise FlowError("no antenna check in the routing log")
    return int(nets[-1]) + int(pins[-1])


def drc_markers(report_text):
    """Markers in a KLayout report database."""
    if "<report-database>" not in report_text or not re.search(r"<items\s*/?>", report_text):
        raise FlowError("the DRC report is not a finished KLayout report database")
    return len(re.findall(r"<item>", report_text))


def cell_count(netlist_text):
    """Instances of library cells with a logic function in a flat gate-level netlist."""
    cells = re.findall(rf"^\s*({LIBRARY}__\w+)\s+[\\\w$\[\].]+\s*\(", netlist_text, re.M)
    if not cells:
        raise FlowError("no library cells in the netlist")
    return sum(1 for cell in cells if not PHYSICAL_CELLS.search(cell))


def run(command, log, cwd, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = pathlib.Path(log).read_text()
    if status != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{command[0]} failed ({status}); see {log}\n{tail}")
    return text


def corner_timing(corner, results, work, env):
    corner_env = dict(env, OLESIG_ODB=str(results / "6_final.odb"), OLESIG_SPEF=str(results / "6_final.spef"),
                      OLESIG_LIB=str(liberty(corner, env["PDK_ROOT"])), OLESIG_SDC=str(SDC))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)]
    text = run(command, work / f"timing_{corner}.log", work, corner_env)
    values = figures(text, ["setup_slack", "hold_slack", "timing_setup_clean", "slew_violations",
                            "capacitance_violations", "unrouted_nets"])
    if values["timing_setup_clean"] != 1:
        raise FlowError(f"check_setup found unconstrained or unclocked paths at the {corner} corner; "
                        f"see {work / f'timing_{corner}.log'}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/flow, or build/flow)")
    args = parser.parse_args(argv)
    try:
        if args.out:
            work = pathlib.Path(args.out)
        elif "SIGNOFF_DIR" in os.environ:
            work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
        else:
            work = ROOT / "build" / "flow"
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)

        # The flow's make skips steps that look up to date, so every run starts empty
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder, ignore_errors=True)

        env = dict(os.environ)
        env.setdefault("PDK_ROOT", "/opt/pdk")
        flow_home = env.get("FLOW_HOME", "/opt/orfs/flow")
        for corner in CORNER_LIBS:
            if not liberty(corner, env["PDK_ROOT"]).is_file():
                raise FlowError(f"no Liberty file {liberty(corner, env['PDK_ROOT'])}")

        make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"OLESIG_ROOT={ROOT}",
                f"SLOW_LIB_FILES={liberty('slow', env['PDK_ROOT'])}",
                f"FAST_LIB_FILES={liberty('fast', env['PDK_ROOT'])}", "NUM_CORES=1", "finish"]
        run(make, work / "make.log", work, env)

        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        route_log = (logs / "5_2_route.log").read_text()
        violations = route_violations((reports / "5_route_drc.rpt").read_text(), route_log)
        violations += antenna_violations(route_log)

        # The kit's own KLayout deck on the streamed GDS, front and back end, one thread
        deck = pathlib.Path(env["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
        drc = ["klayout", "-b", "-rd", f"input={results / '6_final.gds'}", "-rd", f"report={work / 'drc.lyrdb'}",
               "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1", "-r", str(deck)]
        run(drc, work / "drc.log", work, env)
        violations += drc_markers((work / "drc.lyrdb").read_text())
        synth_cells = cell_count((results / "1_2_yosys.v").read_text())
        cells = cell_count((results / "6_final.v").read_text())
        timing = {corner: corner_timing(corner, results, work, env) for corner in CORNER_LIBS}
        violations += int(timing["slow"]["unrouted_nets"])
    except (FlowError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner, values in timing.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack']:.4f}")
    for corner, values in timing.items():
        print(f"electrical_violations_{corner} = {int(values['slew_violations'] + values['capacitance_violations'])}")
    print(f"synth_cells = {synth_cells}")
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
