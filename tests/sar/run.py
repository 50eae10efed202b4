# Builds the SAR in Icarus, runs one cocotb test and prints its figure

import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

TESTS = {
    "bench": ("sar_bench", "failures"),
    "reset": ("sar_reset", "unknown_outputs"),
}


def fail(text):
    print(f"error: {text}", file=sys.stderr)
    sys.exit(1)


def show_log(log):
    if log.is_file():
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-40:]), file=sys.stderr)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in TESTS:
        fail(f"usage: run.py {'|'.join(TESTS)}")
    which = sys.argv[1]
    module, figure = TESTS[which]

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed for {sys.executable} ({error})")

    # Fresh folder, so that no result of an earlier run is read
    work = ROOT / "build" / "sar" / which
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    tally_file = work / "tally.json"
    log = work / "sim.log"

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[ROOT / "rtl" / "sar.sv"],
            hdl_toplevel="sar",
            build_dir=work,
            always=True,
            log_file=work / "build.log",
        )
    except Exception as error:
        show_log(work / "build.log")
        fail(f"Icarus build failed ({error})")

    try:
        results = runner.test(
            test_module=module,
            hdl_toplevel="sar",
            build_dir=work,
            test_dir=work,
            results_xml=str(work / "results.xml"),
            extra_env={"SAR_TALLY": str(tally_file), "PYTHONDONTWRITEBYTECODE": "1"},
            seed=1,
            log_file=log,
        )
        tests, broken = get_results(Path(results))
    except (Exception, SystemExit) as error:
        show_log(log)
        fail(f"simulation did not complete ({error})")

    # A test that raised is a broken bench, not a miss
    if tests != 1 or broken:
        show_log(log)
        fail(f"{broken} of {tests} cocotb tests raised an error")
    if not tally_file.is_file():
        fail(f"{tally_file} was not written")
    tally = json.loads(tally_file.read_text())

    if which == "bench":
        for case in tally["cases"]:
            for text in tally["misses"].get(case, []):
                print(f"miss: {case}: {text}")
        print(f"cases run: {len(tally['cases'])}")
    else:
        for label, when in tally["unknown"].items():
            print(f"unknown: {label} first at {when}")
        for label, when in tally["wrong"].items():
            print(f"not at its reset value: {label} first at {when}")
        print(f"output samples: {tally['samples']}")
        print(f"wrong_outputs = {tally['wrong_outputs']}")
    print(f"{figure} = {tally[figure]}")


if __name__ == "__main__":
    main()
