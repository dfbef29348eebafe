#!/usr/bin/env python3
"""OpenROAD flow and figures of the receiver logic."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

DESIGN = "icefall_sense_rx"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
FLOW = Path(__file__).resolve().parent
NUM_CORES = "2"
DRC_THREADS = 1


class FlowError(Exception):
    pass


def fail(message):
    raise FlowError(message)


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def read(path):
    if not path.is_file():
        fail(f"missing file {path}")
    return path.read_text(errors="replace")


def last_int(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        fail(f"no line matching {pattern!r} in {where}")
    return int(found[-1])


def metric(metrics, key, where):
    if key not in metrics:
        fail(f"no metric {key} in {where}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        fail(f"metric {key} in {where} is not a number: {value!r}")
    return float(value)


def agree(name, a, b, tol, sources):
    if abs(a - b) > tol:
        fail(f"{name}: {a} and {b} differ by more than {tol} ({sources})")


def python_with(module, why):
    # ORFS runs its defaults.py with PYTHON_EXE, which needs yaml, and KLayout's own Python
    # may lack it, so each caller asks for the module it needs.
    for exe in (os.environ.get("PYTHON_EXE"), sys.executable, shutil.which("python3"), "/usr/bin/python3"):
        if not exe:
            continue
        probe = subprocess.run([exe, "-c", f"import {module}"], capture_output=True)
        if probe.returncode == 0:
            return exe
    fail(f"no Python with the {module} module ({why})")


def run_flow(out, log):
    # check the tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME is not set to an ORFS flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")

    # clear this design's folders only
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)

    # run make finish in OUT
    # The tools drop files in their working folder, so it is OUT.
    cmd = ["make", "-f", str(Path(flow_home, "Makefile")),
           f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}",
           f"NUM_CORES={NUM_CORES}", f"PYTHON_EXE={python_with('yaml', 'for ORFS; Debian python3-yaml')}", "finish"]
    progress(f"ORFS started on {NUM_CORES} cores, log {log}")
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        status = subprocess.run(cmd, cwd=out, stdout=fh, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log).splitlines()[-30:]
        fail(f"the flow failed (make exit {status}); end of {log}:\n" + "\n".join(tail))
    progress("ORFS finished")


def flow_figures(out):
    logs = out / "logs" / PLATFORM / DESIGN / VARIANT
    reports = out / "reports" / PLATFORM / DESIGN / VARIANT
    results = out / "results" / PLATFORM / DESIGN / VARIANT
    if not (results / "6_final.gds").is_file() or not (results / "6_final.odb").is_file():
        fail(f"no final GDS or database in {results}")
    fig = {}

    # setup slack
    final = json.loads(read(logs / "6_report.json"))
    finish_rpt = read(reports / "6_finish.rpt")
    fig["setup_slack_ns"] = metric(final, "finish__timing__setup__ws", "6_report.json")
    rpt_setup = re.search(r"^worst slack max (-?[\d.]+)", finish_rpt, re.M)
    if not rpt_setup:
        fail("no 'worst slack max' in 6_finish.rpt")
    agree("setup_slack_ns", fig["setup_slack_ns"], float(rpt_setup.group(1)), 0.006,
          "6_report.json, 6_finish.rpt")

    # hold slack
    fig["hold_slack_ns"] = metric(final, "finish__timing__hold__ws", "6_report.json")
    min_part = re.search(r"report_checks -path_delay min\n-+\n(.*?)\n=====", finish_rpt, re.S)
    if not min_part:
        fail("no 'report_checks -path_delay min' section in 6_finish.rpt")
    min_slacks = [float(s) for s in
                  re.findall(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", min_part.group(1), re.M)]
    if not min_slacks:
        fail("no slack in the min-delay paths of 6_finish.rpt")
    agree("hold_slack_ns", fig["hold_slack_ns"], min(min_slacks), 0.006,
          "6_report.json, 6_finish.rpt")

    # check both corners loaded
    report_log = read(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.M):
            fail(f"the final stage did not load the {corner} corner (6_report.log)")

    # router violations
    route_log = read(logs / "5_2_route.log")
    drc = last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log, "5_2_route.log")
    route = json.loads(read(logs / "5_2_route.json"))
    agree("drc_violations", drc, metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
          0, "5_2_route.log, 5_2_route.json")
    entries = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    agree("drc_violations", drc, entries, 0, "5_2_route.log, 5_route_drc.rpt")
    fig["drc_violations"] = drc

    # antenna violations
    ant_nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "5_2_route.log")
    ant_pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations", route_log, "5_2_route.log")
    agree("antenna_violations", ant_nets,
          metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"), 0,
          "5_2_route.log, 5_2_route.json")
    if (ant_nets == 0) != (ant_pins == 0):
        fail(f"antenna check: {ant_nets} nets but {ant_pins} pins in violation")
    fig["antenna_violations"] = ant_nets

    # cell and core area
    fig["area_um2"] = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    design_area = last_int(r"^Design area (\d+) um\^2", report_log, "6_report.log")
    agree("area_um2", fig["area_um2"], design_area, 0.5, "6_report.json, 6_report.log")
    fig["core_area_um2"] = metric(final, "finish__design__core__area", "6_report.json")
    ifp = re.search(r"\[INFO IFP-0102\] Core area:\s+([\d.]+) um\^2", read(logs / "2_1_floorplan.log"))
    if not ifp:
        fail("no core area (IFP-0102) in 2_1_floorplan.log")
    agree("core_area_um2", fig["core_area_um2"], float(ifp.group(1)), 0.1,
          "6_report.json, 2_1_floorplan.log")

    # cells without fill
    start = report_log.find("Cell type report:")
    usage = report_log[start:] if start >= 0 else ""
    total = re.search(r"^\s+Total\s+(\d+)", usage, re.M)
    if not total:
        fail("no cell type report in 6_report.log")
    physical = sum(int(n) for n in re.findall(r"^\s+(?:Fill|Tap) cell\s+(\d+)", usage, re.M))
    fig["cells"] = int(total.group(1)) - physical
    agree("cells", fig["cells"], metric(final, "finish__design__instance__count__stdcell",
                                        "6_report.json"), 0, "6_report.log, 6_report.json")
    progress("figures read from the reports")
    return fig, results / "6_final.gds"


def klayout_drc(gds, out):
    # find the kit's runner
    pdk = os.environ.get("PDK_ROOT")
    deck = Path(pdk or "/nonexistent", "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    if not deck.is_file():
        fail(f"the kit's DRC runner is missing ({deck}); is PDK_ROOT set?")
    run_dir = out / "klayout_drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # run main, extra and antenna decks
    # Density is left out, since the flow adds no metal fill. run_drc.py hands --density_thr to
    # every deck as its thread count, despite the name, and --mp=1 runs the decks one after
    # another, so that KLayout stays on one thread throughout.
    cmd = [python_with("klayout.db", "for the kit's run_drc.py; set PYTHON_EXE"), str(deck), f"--path={gds}", f"--topcell={DESIGN}",
           f"--run_dir={run_dir}", "--no_density", "--antenna", "--mp=1", f"--density_thr={DRC_THREADS}"]
    log = run_dir / "run_drc.log"
    progress(f"KLayout DRC started on {DRC_THREADS} thread, log {log}")
    with open(log, "w") as fh:
        status = subprocess.run(cmd, cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = read(log)

    # tell violations from crashes
    # run_drc.py exits 1 on both.
    if not ((status == 0 and "DRC Check Passed" in text) or
            (status == 1 and "Violations were detected" in text and "Traceback" not in text)):
        fail(f"the kit's KLayout DRC did not finish (exit {status}); see {log}")

    # check each deck's threads
    for part in ("main", "sg13g2_maximal", "antenna"):
        part_log = run_dir / f"{gds.stem}_{DESIGN}_{part}.log"
        if not part_log.is_file():
            fail(f"KLayout DRC: no log of the {part} deck in {run_dir}")
        threads = re.search(r"klayout will use (\d+) thread", read(part_log), re.I)
        if not threads or int(threads.group(1)) != DRC_THREADS:
            fail(f"KLayout DRC: the {part} deck did not report {DRC_THREADS} thread ({part_log})")
        progress(f"KLayout DRC {part} deck done, {threads.group(0)}")

    # count the markers
    dbs = list(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        fail(f"KLayout DRC: expected one merged result database in {run_dir}, found {len(dbs)}")
    root = ET.parse(dbs[0]).getroot()
    items = root.find("items")
    if items is None:
        fail(f"KLayout DRC: no items section in {dbs[0]}")
    markers = len(items.findall("item"))
    if (markers == 0) != (status == 0):
        fail(f"KLayout DRC: {markers} markers but exit status {status}")
    rules = sorted({(i.findtext("category") or "").strip("'") for i in items.findall("item")})
    return markers, rules


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/flow").resolve()
    out.mkdir(parents=True, exist_ok=True)

    # run the flow, then the DRC
    try:
        t0 = time.monotonic()
        run_flow(out, out / "flow.log")
        t1 = time.monotonic()
        fig, gds = flow_figures(out)
        markers, rules = klayout_drc(gds, out)
        t2 = time.monotonic()
    except FlowError as err:
        print(f"flow/run.py: {err}", file=sys.stderr)
        return 1

    # print the figures
    print(f"# ORFS flow {t1 - t0:.0f} s, KLayout DRC {t2 - t1:.0f} s, on {NUM_CORES} cores; outputs in {out}")
    if rules:
        print("# KLayout DRC rules broken: " + ", ".join(rules))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {fig[name]:.4f}")
    for name in ("drc_violations", "antenna_violations"):
        print(f"{name} = {fig[name]}")
    for name in ("area_um2", "core_area_um2"):
        print(f"{name} = {fig[name]:.2f}")
    print(f"cells = {fig['cells']}")
    print(f"klayout_drc_violations = {markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
