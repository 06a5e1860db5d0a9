#!/usr/bin/env python3
"""Controller logic bench"""
import os
import re
import shutil
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
from benchutil import Progress, cpu_seconds  # noqa: E402

TESTS = ROOT / "tests" / "cocotb"
TEST_MODULE = "controller_cases"
RESET_BENCH = TESTS / "reset_test.sv"
RESET_PATTERN = re.compile(r"^reset_test: unknown output bits = (\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


progress = Progress("logic")


def count_failures(results_xml):
    """Cases and failing cases in a cocotb results file."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results_xml}: {error}") from None
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"{results_xml} lists no test case")
    failed = [case.get("name", "?") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    skipped = [case.get("name", "?") for case in cases if case.find("skipped") is not None]
    if skipped:
        raise BenchError(f"cases were skipped: {', '.join(skipped)}")
    return len(cases), failed


def parse_reset_output(text):
    """Unknown output bits that the reset test reports."""
    found = RESET_PATTERN.findall(text)
    if len(found) != 1:
        raise BenchError("the reset test printed no count of unknown outputs")
    return int(found[0])


def log_tail(path, lines=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no log at {path})"


def run_cocotb(work):
    from model.lock_time import TOP, LockTimeError, build, run_quietly

    try:
        runner = build(work / "sim")
    except (RuntimeError, LockTimeError) as error:
        raise BenchError(f"the RTL did not compile: {error}\n{log_tail(work / 'sim' / 'build.log')}") from None
    # The runner hands this process's sys.path to the simulator's Python
    sys.path.insert(0, str(TESTS))
    results = work / "results.xml"
    log = work / "cocotb.log"
    try:
        run_quietly(runner, log, hdl_toplevel=TOP, test_module=TEST_MODULE, build_dir=str(work / "sim"),
                    test_dir=str(work), results_xml=str(results))
    except RuntimeError as error:
        raise BenchError(f"cocotb did not run: {error}\n{log_tail(log)}") from None
    return count_failures(results)


def run_reset_test(work):
    from model.lock_time import sources

    rtl = [str(path) for path in sources() if path.parent.name == "rtl"]
    image = work / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *rtl, str(RESET_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    for line in ran.stdout.splitlines():
        if line.startswith("reset_test:"):
            progress(line)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the reset test:\n{ran.stderr}")
    return parse_reset_output(ran.stdout)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            progress(f"{tool} is not on PATH")
            return 2
    keep = os.environ.get("LOGIC_KEEP")
    work = Path(keep).resolve() if keep else Path(tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        progress("cocotb cases around the plant")
        cases, failed = run_cocotb(work)
        progress(f"{cases} cases, {len(failed)} failing: {', '.join(failed) or 'none'}")
        progress("reset test")
        unknowns = run_reset_test(work)
    except BenchError as error:
        progress(str(error))
        return 1
    finally:
        if not keep:
            shutil.rmtree(work, ignore_errors=True)

    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
