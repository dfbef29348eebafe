#!/usr/bin/env python3
"""The receiver logic's ORFS flow on ihp-sg13g2, RTL to GDS, and its figures.

    python3 flow/run.py [OUT]        from the project's root; OUT defaults to build/flow

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=OUT finish` in OUT
(every output of the flow lands in OUT/{logs,objects,reports,results}/ihp-sg13g2/
icefall_sense_rx/base; the four folders of this design are emptied first), then the kit's
KLayout DRC deck on the final GDS in OUT/klayout_drc, and prints one figure a line as
`name = number`:

  setup_slack_ns, hold_slack_ns   worst over the flow's corners (slow, fast), final stage
  drc_violations                  the detailed router's final count
  antenna_violations              nets that fail the final antenna check
  area_um2, core_area_um2         standard-cell area without fill; core area
  cells                           instances without fill cells (the kit has no tap cells)
  klayout_drc_violations          markers of the kit's KLayout deck on the final GDS

Every figure is read from the flow's own reports and logs (named below where each is read)
and checked against a second report of the same run where the flow writes one. A failed flow
step, a missing file or an unparsed figure ends the script with a non-zero status before any
figure is printed. Python standard library only.
"""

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
FLOW = Path(__file__).resolve().parent          # flow/ of the project
NUM_CORES = "2"                                 # the machine is shared: two cores at most


class FlowError(Exception):
    pass


def fail(message):
    raise FlowError(message)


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
    """A Python that imports module: the project's PYTHON_EXE, else python3, else the system's.
    The kit's run_drc.py needs klayout; ORFS's Makefile runs its scripts/defaults.py with
    PYTHON_EXE, which imports yaml, and the project's PYTHON_EXE (KLayout's) may lack it."""
    for exe in (os.environ.get("PYTHON_EXE"), sys.executable, shutil.which("python3"), "/usr/bin/python3"):
        if not exe:
            continue
        probe = subprocess.run([exe, "-c", f"import {module}"], capture_output=True)
        if probe.returncode == 0:
            return exe
    fail(f"no Python with the {module} module ({why})")


def run_flow(out, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME is not set to an ORFS flow folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    # Start from nothing: only this design's folders in OUT are removed.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)
    cmd = ["make", "-f", str(Path(flow_home, "Makefile")),
           f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}",
           f"NUM_CORES={NUM_CORES}", f"PYTHON_EXE={python_with('yaml', 'for ORFS; Debian python3-yaml')}", "finish"]
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        # cwd = OUT, so that nothing the tools drop in their working folder lands elsewhere.
        status = subprocess.run(cmd, cwd=out, stdout=fh, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = read(log).splitlines()[-30:]
        fail(f"the flow failed (make exit {status}); end of {log}:\n" + "\n".join(tail))


def flow_figures(out):
    logs = out / "logs" / PLATFORM / DESIGN / VARIANT
    reports = out / "reports" / PLATFORM / DESIGN / VARIANT
    results = out / "results" / PLATFORM / DESIGN / VARIANT
    if not (results / "6_final.gds").is_file() or not (results / "6_final.odb").is_file():
        fail(f"no final GDS or database in {results}")
    fig = {}

    # Timing: the metrics of the final stage (logs/6_report.json, written by report_metrics
    # after extraction with the platform's RCX rules), worst over all loaded corners;
    # checked against reports/6_finish.rpt of the same session.
    final = json.loads(read(logs / "6_report.json"))
    finish_rpt = read(reports / "6_finish.rpt")
    fig["setup_slack_ns"] = metric(final, "finish__timing__setup__ws", "6_report.json")
    rpt_setup = re.search(r"^worst slack max (-?[\d.]+)", finish_rpt, re.M)
    if not rpt_setup:
        fail("no 'worst slack max' in 6_finish.rpt")
    agree("setup_slack_ns", fig["setup_slack_ns"], float(rpt_setup.group(1)), 0.006,
          "6_report.json, 6_finish.rpt")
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
    # Both corners were loaded in that session (its log_cmd lines in 6_report.log).
    report_log = read(logs / "6_report.log")
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", report_log, re.M):
            fail(f"the final stage did not load the {corner} corner (6_report.log)")

    # Detailed routing: the last 'Number of violations' of logs/5_2_route.log, which is the
    # router's final count; the same as the route metrics and the entries of 5_route_drc.rpt.
    route_log = read(logs / "5_2_route.log")
    drc = last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log, "5_2_route.log")
    route = json.loads(read(logs / "5_2_route.json"))
    agree("drc_violations", drc, metric(route, "detailedroute__route__drc_errors", "5_2_route.json"),
          0, "5_2_route.log, 5_2_route.json")
    entries = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    agree("drc_violations", drc, entries, 0, "5_2_route.log, 5_route_drc.rpt")
    fig["drc_violations"] = drc

    # Antennas: check_antennas after the router's last pass (the last ANT-0002 line of
    # 5_2_route.log, nets in violation); the same as the route metrics.
    ant_nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log, "5_2_route.log")
    ant_pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations", route_log, "5_2_route.log")
    agree("antenna_violations", ant_nets,
          metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json"), 0,
          "5_2_route.log, 5_2_route.json")
    if (ant_nets == 0) != (ant_pins == 0):
        fail(f"antenna check: {ant_nets} nets but {ant_pins} pins in violation")
    fig["antenna_violations"] = ant_nets

    # Area: standard cells without fill (6_report.json; 'Design area' of 6_report.log, which
    # report_design_area rounds to 1 um2), and the core (6_report.json; IFP-0102 of the
    # floorplan's log).
    fig["area_um2"] = metric(final, "finish__design__instance__area__stdcell", "6_report.json")
    design_area = last_int(r"^Design area (\d+) um\^2", report_log, "6_report.log")
    agree("area_um2", fig["area_um2"], design_area, 0.5, "6_report.json, 6_report.log")
    fig["core_area_um2"] = metric(final, "finish__design__core__area", "6_report.json")
    ifp = re.search(r"\[INFO IFP-0102\] Core area:\s+([\d.]+) um\^2", read(logs / "2_1_floorplan.log"))
    if not ifp:
        fail("no core area (IFP-0102) in 2_1_floorplan.log")
    agree("core_area_um2", fig["core_area_um2"], float(ifp.group(1)), 0.1,
          "6_report.json, 2_1_floorplan.log")

    # Cells: report_cell_usage in 6_report.log, its total less fill and tap cells; the same
    # as the metric of standard-cell instances, which leaves fill out.
    start = report_log.find("Cell type report:")
    usage = report_log[start:] if start >= 0 else ""
    total = re.search(r"^\s+Total\s+(\d+)", usage, re.M)
    if not total:
        fail("no cell type report in 6_report.log")
    physical = sum(int(n) for n in re.findall(r"^\s+(?:Fill|Tap) cell\s+(\d+)", usage, re.M))
    fig["cells"] = int(total.group(1)) - physical
    agree("cells", fig["cells"], metric(final, "finish__design__instance__count__stdcell",
                                        "6_report.json"), 0, "6_report.log, 6_report.json")
    return fig, results / "6_final.gds"


def klayout_drc(gds, out):
    """The kit's KLayout deck (run_drc.py): main rule set (front end, back end, pins, forbidden
    layers, off-grid, angles, recommended rules), the extra rules (sg13g2_maximal) and the
    antenna deck; density left out, as the flow puts no metal fill. Returns the marker count
    of the merged result database."""
    pdk = os.environ.get("PDK_ROOT")
    deck = Path(pdk or "/nonexistent", "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
    if not deck.is_file():
        fail(f"the kit's DRC runner is missing ({deck}); is PDK_ROOT set?")
    run_dir = out / "klayout_drc"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    # The flow's GDS carries each pin on the pin datatype (2) over its drawn shape (0), which
    # the deck's Pin rules read as they are: nothing is copied between datatypes.
    cmd = [python_with("klayout.db", "for the kit's run_drc.py; set PYTHON_EXE"), str(deck), f"--path={gds}", f"--topcell={DESIGN}",
           f"--run_dir={run_dir}", "--no_density", "--antenna", f"--density_thr={NUM_CORES}"]
    log = run_dir / "run_drc.log"
    with open(log, "w") as fh:
        status = subprocess.run(cmd, cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = read(log)
    # run_drc.py exits 1 on violations and also when a deck crashes: tell them apart by its
    # verdict line, and require a log of each deck.
    if not ((status == 0 and "DRC Check Passed" in text) or
            (status == 1 and "Violations were detected" in text and "Traceback" not in text)):
        fail(f"the kit's KLayout DRC did not finish (exit {status}); see {log}")
    for part in ("main", "sg13g2_maximal", "antenna"):
        if not (run_dir / f"{gds.stem}_{DESIGN}_{part}.log").is_file():
            fail(f"KLayout DRC: no log of the {part} deck in {run_dir}")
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
