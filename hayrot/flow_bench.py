"""Sequencer flow bench."""

import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RESULTS = pathlib.Path("results/sky130hd/sequencer/base")
LOGS = pathlib.Path("logs/sky130hd/sequencer/base")
REPORTS = pathlib.Path("reports/sky130hd/sequencer/base")
BUILT_FOLDER = ROOT / "build" / "flow"
IMAGE = ROOT / "build" / "sequencer.vvp"
FLOW_MINUTES = 15
STEP_LINE = re.compile(r"^\d_\d?_?\w+\s+\d+\s+\d+")


class BenchError(Exception):
    pass


def run_flow(folder):
    """Run flow/run.sh in the folder, echoing its own lines and each finished step."""
    log_path = folder / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(FLOW / "run.sh"), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            if line.startswith("flow:") or STEP_LINE.match(line):
                print(line.rstrip(), flush=True)
            if time.monotonic() - start > FLOW_MINUTES * 60:
                process.kill()
                raise BenchError(f"the flow took over {FLOW_MINUTES} minutes, see {log_path}")
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"the flow failed with exit code {process.returncode}, see {log_path}")


def read_report(folder):
    """Timing, limits and antennas of the final database, from flow/report.tcl."""
    environment = dict(os.environ, RESULTS_DIR=str(folder / RESULTS), FLOW_SDC=str(FLOW / "sequencer.sdc"))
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


def check_image(folder):
    """The co-simulation image must come from a netlist equal to this run's."""
    netlist = folder / RESULTS / "6_final.v"
    built = BUILT_FOLDER / RESULTS / "6_final.v"
    if not built.exists():
        raise BenchError(f"{built.relative_to(ROOT)} is missing; run make rtl first")
    if netlist.read_bytes() != built.read_bytes():
        raise BenchError(f"this run's routed netlist differs from {built.relative_to(ROOT)}, "
                         "so the co-simulation image is not the signed-off netlist; run make rtl again")
    if not IMAGE.exists():
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is missing; run make rtl first")
    image_text = IMAGE.read_text(errors="replace")
    if f'"{built.relative_to(ROOT)}"' not in image_text:
        raise BenchError(f"{IMAGE.relative_to(ROOT)} was not compiled from {built.relative_to(ROOT)}")
    if IMAGE.stat().st_mtime < built.stat().st_mtime:
        raise BenchError(f"{IMAGE.relative_to(ROOT)} is older than {built.relative_to(ROOT)}; run make rtl again")
    print(f"flow: the routed netlist equals {built.relative_to(ROOT)}, "
          f"from which {IMAGE.relative_to(ROOT)} was compiled", flush=True)


def run(folder):
    # Run the stock flow and time it
    wall_start = time.monotonic()
    usage_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(folder)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime - usage_start.ru_utime - usage_start.ru_stime
    print(f"flow: took {time.monotonic() - wall_start:.0f} s wall and {cpu:.0f} CPU s", flush=True)

    # Read timing, limits and antennas
    report = read_report(folder)
    for corner in ("slow", "fast"):
        print(f"flow: {corner} corner, setup slack {report['setup ' + corner]:.3f} ns, "
              f"hold slack {report['hold ' + corner]:.3f} ns", flush=True)

    # Count the violations
    counts = {
        "routing DRC": read_metric(folder / LOGS / "5_2_route.json", "detailedroute__route__drc_errors"),
        "antenna nets after routing": read_metric(folder / LOGS / "5_2_route.json",
                                                  "detailedroute__antenna__violating__nets"),
        "antenna nets in the final database": int(report["antenna_nets"]),
        "KLayout DRC": klayout_drc_count(folder / REPORTS / "6_drc.lyrdb"),
        "slew, capacitance and fanout limits": int(report["limit_violations"]),
        "unconstrained or unclocked": int(report["setup_problems"]),
    }
    for name, count in counts.items():
        print(f"flow: {name}: {count}", flush=True)

    check_image(folder)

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
