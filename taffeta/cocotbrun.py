"""Running a cocotb bench on Icarus in a child process, shared by the sequencer's and the model's benches."""

import importlib.util
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def check_tools(sources, hint=""):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    for module in ("cocotb", "cocotb_tools.runner"):
        if importlib.util.find_spec(module.split(".")[0]) is None or importlib.util.find_spec(module) is None:
            raise BenchError(f"python module {module} not found for {sys.executable}")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} missing{hint}")


def build_and_test(sources, toplevel, folder, test_module, parameters=None, extra_env=None):
    """Build one Icarus image in folder and run the test module on it."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        build_dir=folder,
        parameters=parameters or {},
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(
        test_module=test_module,
        hdl_toplevel=toplevel,
        build_dir=folder,
        test_dir=folder,
        results_xml="cocotb.xml",
        log_file=folder / "sim.log",
        extra_env={"PYTHONPATH": path, **(extra_env or {})},
    )


def run_child(command, folder, timeout, label=""):
    """A simulation in a child process group, so that a hung vvp can be ended with it."""
    prefix = f"{label}: " if label else ""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = child.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(child.pid, signal.SIGKILL)
            child.wait()
            raise BenchError(f"{prefix}simulation timed out after {timeout} s ({folder / 'run.log'})")
    if code != 0:
        raise BenchError(f"{prefix}simulation failed with exit code {code} ({folder / 'run.log'})")
