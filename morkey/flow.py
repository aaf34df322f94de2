import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "morkey_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "cells")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
UNTIMED_NS = 1e3
MAX_CORES = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSING
def figures(text, names, source):
    """The figures printed as 'name = number', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise FlowError(f"{source}: unreadable value in '{line.strip()}'")
        if match[1] in found:
            raise FlowError(f"{source}: {match[1]} is printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def route_violations(text, source):
    """The detailed router's count after its last iteration."""
    if "Complete detail routing" not in text:
        raise FlowError(f"{source}: detailed routing did not complete")
    counts = [line for line in text.splitlines() if "Number of violations" in line]
    if not counts:
        raise FlowError(f"{source}: no count of violations")
    match = re.search(r"Number of violations = (\d+)\.?\s*$", counts[-1])
    if not match:
        raise FlowError(f"{source}: unreadable count in '{counts[-1].strip()}'")
    return int(match[1])


def corner_libraries(text, source):
    """The Liberty file of each corner, as the flow's settings give it."""
    libraries = {}
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        match = re.search(rf"^{key}: *(.*?)\s*$", text, re.M)
        if not match or len(match[1].split()) != 1:
            raise FlowError(f"{source}: no single {key}")
        libraries[corner] = Path(match[1])
    return libraries


def core_area(text, source):
    """The floorplan's core area in um^2."""
    areas = re.findall(rf"Core area:\s*({NUMBER}) um\^2\s*$", text, re.M)
    if len(areas) != 1:
        raise FlowError(f"{source}: {len(areas)} core areas where one was expected")
    return float(areas[0])


def timed(values, source):
    """OpenSTA gives an infinite slack where no path is timed, which must not read as a pass."""
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) > UNTIMED_NS:
            raise FlowError(f"{source}: {name} of {values[name]:g} ns, no path is timed")
    return values


def worst(by_corner, name):
    return min(values[name] for values in by_corner.values())


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# FLOW AND TIMING RUNS
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")


def make(work, cores, *targets, log):
    flow_home = environment("FLOW_HOME")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets], work / log, cwd=work)
    return read(work / log)


def run_flow(work, cores):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    make(work, cores, log="flow.log")


def judge_corner(work, corner, liberty):
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    for needed in (liberty, results / "6_final.odb", results / "6_final.spef"):
        read(needed)
    env = dict(os.environ,
               MORKEY_CORNER=corner,
               MORKEY_LIBERTY=str(liberty),
               MORKEY_ODB=str(results / "6_final.odb"),
               MORKEY_SPEF=str(results / "6_final.spef"),
               MORKEY_SDC=str(FLOW / f"{DESIGN}.sdc"),
               MORKEY_REPORTS=str(reports))
    log = work / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], log, cwd=work, env=env)
    return timed(figures(read(log), TIMING_FIGURES, log), log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m morkey.flow")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="the flow's WORK_HOME (default: $SIGNOFF_DIR)")
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the routed design already in the work folder")
    options = parser.parse_args(argv)
    # CI is held to CPU minutes, and the router's threads past two cost CPU for little wall time:
    # one run took 33 CPU-min on eight threads and 10 on two. NUM_CORES in the environment overrides.
    cores = os.environ.get("NUM_CORES") or str(min(MAX_CORES, len(os.sched_getaffinity(0))))
    try:
        if options.work is None:
            raise FlowError("no work folder: set SIGNOFF_DIR or give --work")
        work = options.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        if not options.judge_only:
            run_flow(work, cores)

        logs = work / "logs" / PLATFORM / DESIGN / "base"
        violations = route_violations(read(logs / "5_2_route.log"), logs / "5_2_route.log")
        area = core_area(read(logs / "2_1_floorplan.log"), logs / "2_1_floorplan.log")
        settings = make(work, cores, "-s", *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS),
                        log="corners.log")
        libraries = corner_libraries(settings, work / "corners.log")
        by_corner = {corner: judge_corner(work, corner, libraries[corner]) for corner in CORNERS}
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(by_corner, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(by_corner, 'hold_slack_ns'):.4f}")
    for corner, values in by_corner.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    print(f"cells = {int(by_corner['slow']['cells'])}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
