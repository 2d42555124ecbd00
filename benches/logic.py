"""Logic bench: python3 benches/logic.py [run folder], by default $SIGNOFF_DIR."""

import ast
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "selftest.sv"
# the runner hands its own sys.path to the simulator's Python
sys.path[:0] = [str(ROOT / "benches"), str(BENCH), str(ROOT / "model")]
import cocotb_results  # noqa: E402

# the main build, and a build with narrow counters that the saturation tests need
BUILDS = (
    ("full", "selftest_tests", 16),
    ("narrow", "selftest_saturation", 4),
)


class BenchError(RuntimeError):
    pass


def cocotb_tests(module):
    """Names of the functions that `module` (in benches/logic) marks with @cocotb.test()."""
    tree = ast.parse((BENCH / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise BenchError(f"{module}: no cocotb test")
    return names


def run_cocotb(folder, name, module, width):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / name
    runner.build(sources=[RTL], hdl_toplevel="selftest", build_dir=build, parameters={"COUNT_WIDTH": width},
                 timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
    environment = {"SELFTEST_COUNT_WIDTH": str(width)}
    results = build / "results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel="selftest", build_dir=build, test_dir=build,
                    results_xml=str(results), seed=1, extra_env=environment, log_file=build / "sim.log")
    except SystemExit as stop:
        if stop.code:
            raise BenchError(f"{name}: the simulator exited with {stop.code} (see {build / 'sim.log'})") from None
    return cocotb_results.read(results, cocotb_tests(module))


def run_reset(folder):
    build = folder / "reset"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH / "selftest_reset_tb.sv")],
                   check=True, cwd=build)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True, check=True)
    (build / "reset.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.M)
    samples = re.findall(r"^reset samples = (\d+)$", done.stdout, re.M)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise BenchError(f"the reset test printed no count (see {build / 'reset.log'})")
    return int(found[0])


# A missing tool, a crashed simulation or an unreadable results file ends the bench with no figure
# printed and a non-zero exit, so a check that could not run never reads as zero failures.
def main(argv):
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/rtl/logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        raise BenchError("cocotb is not installed") from None

    failures = 0
    for name, module, width in BUILDS:
        results = run_cocotb(folder, name, module, width)
        for test in results.failed:
            print(f"# failed: {name} {test}")
        print(f"# {name}: {len(results.tests)} tests, {results.failures} failed")
        failures += results.failures
    unknown = run_reset(folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, cocotb_results.ResultsError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
