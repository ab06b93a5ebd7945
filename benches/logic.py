#!/usr/bin/env python3
# ==============================================================================
# logic.py -- trim-search cocotb bench and reset test
# ==============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# one thread for numpy in this process and in the simulator
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[variable] = "1"

ROOT      = Path(__file__).resolve().parent.parent
SOURCE    = ROOT / "benches" / "logic"
RTL       = ROOT / "rtl" / "trim_search.sv"
RESET_TB  = SOURCE / "reset_tb.sv"
CASE_FILE = ROOT / "tests" / "cases" / "model_ss_cold.json"

TOP         = "trim_search"
COCOTB_SEED = 1
PORTS       = ("cen", "wen", "addr", "d", "trim", "busy", "done", "no_pass", "code")

for folder in (SOURCE, ROOT):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


class BenchError(Exception):
    pass


def note(text):
    print(text, file=sys.stderr)


# ------------------------------------------------------------------------------
# Work folder
# ------------------------------------------------------------------------------
def work_folder(out):
    given = os.environ.get("SIGNOFF_DIR") or out
    if not given:
        raise BenchError("no work folder: set SIGNOFF_DIR or pass --out")
    folder = Path(given).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and not (folder == ROOT / "build" or (ROOT / "build") in folder.parents):
        raise BenchError(f"{folder}: work folder lies in the source tree")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not found on PATH: {', '.join(missing)}")


# ------------------------------------------------------------------------------
# cocotb cases
# ------------------------------------------------------------------------------
def run_cases(work):
    from trim_cases import CaseError, build_cases
    from memory_model import CaseFileError, read_case_file

    try:
        case_file = read_case_file(CASE_FILE)
        names = [case.name for case in build_cases(case_file.dv_v)]
    except (CaseFileError, CaseError) as error:
        raise BenchError(str(error)) from None
    note(f"case file: corner {case_file.corner}, dv_v {list(case_file.dv_v)} V")

    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build = work / "cocotb"
    record = work / "cases.jsonl"
    results = work / "cases.xml"
    for stale in (record, results):
        stale.unlink(missing_ok=True)
    os.environ["TRIM_BENCH_CASE_FILE"] = str(CASE_FILE)
    os.environ["TRIM_BENCH_RECORD"] = str(record)

    # The runner leaves through sys.exit when the simulator fails.
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=work / "cocotb_build.log")
    except (RuntimeError, ValueError, SystemExit) as error:
        raise BenchError(f"cocotb build failed ({error}), see cocotb_build.log") from None
    try:
        runner.test(test_module="trim_bench", hdl_toplevel=TOP, build_dir=build,
                    test_dir=build, results_xml=str(results), seed=COCOTB_SEED,
                    log_file=work / "cocotb_sim.log")
    except (RuntimeError, ValueError, SystemExit) as error:
        raise BenchError(f"cocotb simulation failed ({error}), see cocotb_sim.log") from None

    try:
        tests, failed_tests = get_results(results)
    except (RuntimeError, OSError) as error:
        raise BenchError(f"cannot read {results.name} ({error})") from None
    except Exception as error:
        raise BenchError(f"{results.name} is not a results file ({error})") from None

    return count_failures(record, names, tests, failed_tests)


def count_failures(record, names, tests, failed_tests):
    if not record.is_file():
        raise BenchError(f"{record.name} not written, the cases did not run")
    found = {}
    for number, line in enumerate(record.read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
            name = entry["case"]
            checks = [(check["name"], bool(check["passed"]), str(check["detail"]))
                      for check in entry["checks"]]
            kept = [(result["code"], result["expected_code"], result["no_pass"])
                    for result in entry["results"]]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"{record.name}: line {number} garbled ({error})") from None
        if name in found:
            raise BenchError(f"{record.name}: case {name} recorded twice")
        if not checks:
            raise BenchError(f"{record.name}: case {name} has no checks")
        found[name] = checks
        outcome = ", ".join(f"code {code} (expected {expected}) no_pass {no_pass}"
                            for code, expected, no_pass in kept)
        note(f"case {name}: {outcome or 'no result'}")

    missing = [name for name in names if name not in found]
    extra = [name for name in found if name not in names]
    if missing or extra:
        raise BenchError(f"cases missing {missing}, unexpected {extra}")
    failed_cases = [name for name in names if not all(passed for _, passed, _ in found[name])]
    if tests != len(names) or failed_tests != len(failed_cases):
        raise BenchError(f"results file has {tests} tests and {failed_tests} failed, "
                         f"records have {len(names)} cases and {len(failed_cases)} failed")

    failures = 0
    for name in names:
        for check, passed, detail in found[name]:
            if not passed:
                failures += 1
                note(f"FAIL {name}: {check}: {detail}")
    note(f"cases: {len(names)}, checks: {sum(len(found[name]) for name in names)}, "
         f"failed checks: {failures}")
    return failures


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
def run_reset(work):
    binary = work / "reset_tb.vvp"
    log = work / "reset_tb.log"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), str(RESET_TB), str(RTL)]
    compiled = subprocess.run(compile_command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"reset test does not compile, see {log.name}")

    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"reset test failed to run (exit {ran.returncode}), see {log.name}")
    return parse_reset(ran.stdout)


def parse_reset(text):
    ports = dict(re.findall(r"^port (\w+) (known|unknown)$", text, re.MULTILINE))
    counts = re.findall(r"^unknown_ports = (\d+)$", text, re.MULTILINE)
    if sorted(ports) != sorted(PORTS) or len(counts) != 1:
        raise BenchError("reset test output is incomplete")
    unknown = [name for name in PORTS if ports[name] == "unknown"]
    if int(counts[0]) != len(unknown):
        raise BenchError("reset test count disagrees with its port lines")
    for name in unknown:
        note(f"reset: {name} unknown")
    return len(unknown)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Trim-search bench and reset test")
    parser.add_argument("--out", help="work folder when SIGNOFF_DIR is not set")
    args = parser.parse_args()

    try:
        work = work_folder(args.out)
        require_tools()
        failures = run_cases(work)
        unknown = run_reset(work)
    except BenchError as error:
        note(f"logic: {error}")
        return 2

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
