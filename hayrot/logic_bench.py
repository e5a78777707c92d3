"""Sequencer logic bench in Icarus."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
TESTBENCHES = ROOT / "rtl" / "tb"
TIMEOUT_S = 120
MINIMUM_ICARUS = 13

# Each testbench ends with one summary line
BENCHES = [
    ("sequencer_tb", "failures", re.compile(r"^SUMMARY checks (\d+) failures (\d+)$")),
    ("sequencer_reset_tb", "unknown_outputs", re.compile(r"^SUMMARY samples (\d+) unknown_outputs (\d+)$")),
]


class BenchError(Exception):
    pass


def work_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def icarus():
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise BenchError("iverilog is not on PATH; the logic bench needs Icarus Verilog 13 or later")

    # Take vvp from the same installation, since an image needs its own runtime
    runtime = pathlib.Path(compiler).with_name("vvp")
    if not runtime.is_file():
        raise BenchError(f"no vvp beside {compiler}")

    # Icarus 12 cannot elaborate the testbenches and its vvp aborts on them
    try:
        result = subprocess.run([compiler, "-V"], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{compiler} -V did not answer in {TIMEOUT_S} s")
    match = re.search(r"Icarus Verilog version (\d+)\.", result.stdout)
    if match is None:
        raise BenchError(f"{compiler} -V printed no Icarus version")
    if int(match.group(1)) < MINIMUM_ICARUS:
        raise BenchError(f"{compiler} is Icarus {match.group(1)}; the logic bench needs {MINIMUM_ICARUS} or later")
    return compiler, str(runtime)


def compile_bench(name, compiler, folder):
    source = TESTBENCHES / f"{name}.sv"
    for path in (RTL, source):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-Wall", "-o", str(image), str(RTL), str(source)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took over {TIMEOUT_S} s on {name}")
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"{name} did not compile (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(f"{name}: iverilog said:\n{result.stderr.rstrip()}")
    return image


def run_bench(name, runtime, image, folder):
    try:
        result = subprocess.run([runtime, "-n", str(image)], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} ran over {TIMEOUT_S} s without finishing")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        print(f"  {name}: {line}")
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {name}:\n{result.stderr}")
    if result.stderr.strip():
        raise BenchError(f"vvp reported errors on {name}:\n{result.stderr}")
    return result.stdout


def summary(name, pattern, output):
    lines = [line for line in output.splitlines() if line.startswith("SUMMARY")]
    if len(lines) != 1:
        raise BenchError(f"{name} printed {len(lines)} summary lines, expected exactly one")
    match = pattern.match(lines[0].strip())
    if match is None:
        raise BenchError(f"{name}: summary line not understood: {lines[0]!r}")
    count, figure = int(match.group(1)), int(match.group(2))
    if count == 0:
        raise BenchError(f"{name} made no checks")
    return count, figure


def main():
    folder = work_folder()
    print(f"logic bench in {folder}")
    figures = {}
    try:
        compiler, runtime = icarus()
        print(f"Icarus: {compiler}")
        for name, figure_name, pattern in BENCHES:
            print(f"compiling {name}")
            image = compile_bench(name, compiler, folder)
            print(f"running {name}")
            output = run_bench(name, runtime, image, folder)
            count, figures[figure_name] = summary(name, pattern, output)
            print(f"{name}: {count} checks, {figures[figure_name]} {figure_name.replace('_', ' ')}")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for figure_name, value in figures.items():
        print(f"{figure_name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
