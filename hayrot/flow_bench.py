"""Sequencer flow bench."""

import json
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RESULTS = pathlib.Path("results/sky130hd/sequencer/base")
LOGS = pathlib.Path("logs/sky130hd/sequencer/base")
REPORTS = pathlib.Path("reports/sky130hd/sequencer/base")
BUILT_FOLDER = ROOT / "build" / "flow"
IMAGE = ROOT / "build" / "sequencer.vvp"

# What make rtl runs the flow from, as in the Makefile's rule
SOURCES = (ROOT / "rtl" / "sequencer.sv", FLOW / "config.mk", FLOW / "sequencer.sdc", FLOW / "run.sh")


class BenchError(Exception):
    pass


def check_built():
    """make rtl's flow must be complete and newer than every file it was run from."""
    netlist = BUILT_FOLDER / RESULTS / "6_final.v"
    drc = BUILT_FOLDER / REPORTS / "6_drc.lyrdb"
    for path in (netlist, drc):
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing; run make rtl first")
    built = min(netlist.stat().st_mtime, drc.stat().st_mtime)
    stale = [source.relative_to(ROOT) for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise BenchError(f"{', '.join(map(str, stale))} changed after the flow in {BUILT_FOLDER.relative_to(ROOT)} "
                         "ran; run make rtl again")
    print(f"flow: judging the flow that make rtl ran in {BUILT_FOLDER.relative_to(ROOT)}", flush=True)


def read_report(flow_folder, folder):
    """Timing, limits and antennas of the final database, from flow/report.tcl."""
    environment = dict(os.environ, RESULTS_DIR=str(flow_folder / RESULTS), FLOW_SDC=str(FLOW / "sequencer.sdc"))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    log_path = folder / "report.log"
    try:
        result = subprocess.run(["openroad", "-exit", "-no_init", str(FLOW / "report.tcl")], cwd=folder,
                                env=environment, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError("openroad is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError("the timing report took over 10 minutes")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the timing report failed with exit code {result.returncode}, see {log_path}")

    values = {}
    for match in re.finditer(r"^report: (\w+(?: \w+)?) (\S+)$", result.stdout, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    expected = ["setup slow", "hold slow", "setup fast", "hold fast", "setup_problems", "limit_violations",
                "antenna_nets"]
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"the timing report gave no {', '.join(missing)}, see {log_path}")
    if any(abs(values[name]) > 1e20 for name in expected):
        raise BenchError(f"a path is untimed at one corner, see {log_path}")
    return values


def read_metric(path, key):
    if not path.exists():
        raise BenchError(f"{path} is missing")
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise BenchError(f"{path} has no {key}")
    return int(metrics[key])


def klayout_drc_count(path):
    if not path.exists():
        raise BenchError(f"{path} is missing")
    database = ElementTree.parse(path).getroot()
    if database.find("categories") is None or database.find("items") is None:
        raise BenchError(f"{path} is not a KLayout report")
    return len(database.findall("items/item"))


def check_image():
    """The co-simulation image must be compiled from the judged netlist."""
    built = BUILT_FOLDER / RESULTS / "6_final.v"
    if not IMAGE.exists():
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is missing; run make rtl first")
    image_text = IMAGE.read_text(errors="replace")
    if f'"{built.relative_to(ROOT)}"' not in image_text:
        raise BenchError(f"{IMAGE.relative_to(ROOT)} was not compiled from {built.relative_to(ROOT)}")
    if IMAGE.stat().st_mtime < built.stat().st_mtime:
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is older than {built.relative_to(ROOT)}; run make rtl again")
    print(f"flow: {IMAGE.relative_to(ROOT)} was compiled from the judged netlist {built.relative_to(ROOT)}", flush=True)


def run(folder):
    check_built()

    # Read timing, limits and antennas
    report = read_report(BUILT_FOLDER, folder)
    for corner in ("slow", "fast"):
        print(f"flow: {corner} corner, setup slack {report['setup ' + corner]:.3f} ns, "
              f"hold slack {report['hold ' + corner]:.3f} ns", flush=True)

    # Count the violations
    counts = {
        "routing DRC": read_metric(BUILT_FOLDER / LOGS / "5_2_route.json", "detailedroute__route__drc_errors"),
        "antenna nets after routing": read_metric(BUILT_FOLDER / LOGS / "5_2_route.json",
                                                  "detailedroute__antenna__violating__nets"),
        "antenna nets in the final database": int(report["antenna_nets"]),
        "KLayout DRC": klayout_drc_count(BUILT_FOLDER / REPORTS / "6_drc.lyrdb"),
        "slew, capacitance and fanout limits": int(report["limit_violations"]),
        "unconstrained or unclocked": int(report["setup_problems"]),
    }
    for name, count in counts.items():
        print(f"flow: {name}: {count}", flush=True)

    check_image()

    print(f"setup_slack_ns = {min(report['setup slow'], report['setup fast']):.4f}")
    print(f"hold_slack_ns = {min(report['hold slow'], report['hold fast']):.4f}")
    print(f"violations = {sum(counts.values())}")
    return 0


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        return run(pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve())
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
