"""Logic bench: the cocotb cases around the tile model, the Icarus reset test and the measurement tests."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "logic"
LISTED = CASES / "listed_misses"
FIGURE = re.compile(r"^figure: ([A-Za-z_]\w*) = ([-+0-9.eE]+)\s*$")


class ResultsError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def junit_results(path):
    """(name, passed, message) for every test case in a JUnit XML file, which must hold one at least."""
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise ResultsError(f"{path} can't be read ({error})") from None
    results = []
    for case in tree.iter("testcase"):
        problems = [child for child in case if child.tag in ("failure", "error", "skipped")]
        message = ""
        if problems:
            message = (problems[0].get("message") or problems[0].text or problems[0].tag).strip().splitlines()[0]
        results.append((case.get("name"), not problems, message))
    if not results:
        raise ResultsError(f"{path} holds no test case")
    return results


def cocotb_cases(folder, testcase=None, force_settle=None, hold_low=False):
    """Build the testbench on Icarus and run the cocotb cases; returns (results, figures).
    force_settle and hold_low make the comparison builds of the options below."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "sim_build"
    defines = {} if force_settle is None else {"FORCE_SETTLE": int(force_settle)}
    runner.build(sources=[*RTL, CASES / "tb_top.sv"], hdl_toplevel="tb_top", build_dir=build,
                 timescale=("1ps", "1fs"), build_args=["-Wall", "-Wno-timescale"], defines=defines,
                 always=True, log_file=folder / "build.log")
    results_xml = folder / "results.xml"
    results_xml.unlink(missing_ok=True)
    log = folder / "cases.log"
    # the runner hands our own sys.path to the simulator as its PYTHONPATH
    for path in (str(ROOT), str(CASES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module="ctrl_cases", hdl_toplevel="tb_top", build_dir=build, test_dir=folder,
                    results_xml=str(results_xml), seed=1, testcase=testcase, log_file=log,
                    extra_env={"LOGIC_HOLD_LOW": "1"} if hold_low else {})
    except SystemExit:
        pass
    if not results_xml.exists():
        return [("cocotb", False, f"no results written, see {log}")], {}
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return junit_results(results_xml), figures


def reset_test(folder):
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_tb", "-o", str(image),
                               str(CASES / "reset_tb.sv"), *map(str, RTL)], capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, "iverilog: " + (compiled.stderr.strip().splitlines() or ["failed"])[0]
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    passed = run.returncode == 0 and "RESET PASS" in run.stdout and "RESET FAIL" not in run.stdout
    summary = [line for line in run.stdout.splitlines() if line.startswith("reset test")]
    return passed, summary[0] if summary else "no summary line"


def synthesis(folder):
    # abc hangs where TERM is unset or dumb and TMPDIR is long, so both are set here
    scratch = tempfile.mkdtemp(prefix="ys", dir="/tmp")
    environment = dict(os.environ, TMPDIR=scratch, TERM="xterm")
    script = "read_slang " + " ".join(map(str, RTL)) + " --top ondaq_ctrl; synth -top ondaq_ctrl; check -assert; stat"
    try:
        run = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=600, env=environment)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    (folder / "yosys.log").write_text(run.stdout + run.stderr)
    cells = re.findall(r"^\s+(\d+) cells$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not cells:
        return False, "yosys failed, see yosys.log"
    return True, f"{cells[-1]} generic cells"


def measurement_tests(folder):
    report = folder / "measure.xml"
    report.unlink(missing_ok=True)
    subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={report}",
                    str(ROOT / "tests" / "test_measure.py")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    if not report.exists():
        return [("test_measure", False, "pytest wrote no report")]
    return junit_results(report)


def listed_misses(path=LISTED):
    """Cases known to fail, by name, with the reason given beside each in the file."""
    listed = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise ResultsError(f"{path}:{number}: {name} gives no reason")
        listed[name] = reason.strip()
    return listed


def judge(rows, listed):
    """Rows as (name, passed, message) with each listed case's miss kept apart: it is printed and
    not counted. A listed case that passes, or that did not run, counts as a failure."""
    judged, kept = [], 0
    ran = {name for name, _, _ in rows}
    for name, passed, message in rows:
        case = name.removeprefix("cocotb ")
        if case in listed:
            if passed:
                judged.append((name, False, "passes: take it off the listed misses"))
            else:
                judged.append((name, None, f"{message} (listed: {listed[case]})"))
                kept += 1
            continue
        judged.append((name, passed, message))
    for case in listed:
        if f"cocotb {case}" not in ran:
            judged.append((f"cocotb {case}", False, "listed as a miss but did not run"))
    return judged, kept


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only these cocotb cases")
    parser.add_argument("--force-settle", type=int, metavar="CYCLES",
                        help="comparison only: build with bandsearch's FORCE_SETTLE at CYCLES")
    parser.add_argument("--hold-low", action="store_true",
                        help="comparison only: the tile sees hold low whatever the RTL drives")
    arguments = parser.parse_args(arguments)
    comparison = {}
    if arguments.force_settle is not None:
        comparison["force_settle"] = arguments.force_settle
    if arguments.hold_low:
        comparison["hold_low"] = True

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    # a results file with no case stops the bench, where a crash only fails its row
    rows = []
    try:
        results, figures = cocotb_cases(folder, arguments.case, **comparison)
    except ResultsError as error:
        print(f"logic bench failed: no cocotb cases: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        results, figures = [("cocotb", False, f"{type(error).__name__}: {error}")], {}
    rows += [(f"cocotb {name}", passed, message) for name, passed, message in results]

    passed, message = reset_test(folder)
    rows.append(("reset test", passed, message))

    passed, message = synthesis(folder)
    rows.append((f"yosys synth ({message})" if passed else "yosys synth", passed, message))

    if not arguments.case:
        try:
            results = measurement_tests(folder)
        except ResultsError as error:
            print(f"logic bench failed: no measurement tests: {error}", file=sys.stderr)
            return 1
        rows += [(f"pytest {name}", passed, message) for name, passed, message in results if not passed]
        if all(passed for _, passed, _ in results):
            rows.append((f"pytest test_measure.py, {len(results)} tests", True, ""))

    try:
        listed = listed_misses() if not arguments.case else {}
    except (OSError, ResultsError) as error:
        print(f"logic bench failed: listed misses: {error}", file=sys.stderr)
        return 1
    rows, kept = judge(rows, listed)
    for name, passed, message in rows:
        label = "listed miss" if passed is None else "pass" if passed else "miss"
        print(f"{label}  {name}" + ("" if passed else f": {message}"))
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    if comparison:
        print("comparison run: " + ", ".join(f"{name} {value}" for name, value in comparison.items()))
    failures = sum(passed is False for _, passed, _ in rows)
    print(f"cases = {len(rows)}")
    print(f"listed_misses = {kept}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
