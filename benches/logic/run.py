import argparse
import csv
import os
import re
import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
from test_logic import CASES  # noqa: E402
from diglane import measure_model  # noqa: E402
from diglane.measure import MeasureError  # noqa: E402

FIGURES = ("lock_time_us", "freq_error_ppm", "relock_us", "band", "icp", "kcount", "kcount_model", "first_band",
           "drift_ppm", "vctrl_at_loss", "phase_ok_share", "misses")


RUNNERS = {}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def read_results(path):
    """{case: result} from the test module's lines; a line that does not parse fails the bench."""
    if not path.is_file():
        return {}
    try:
        return measure_model.read_results(path.read_text())
    except MeasureError as error:
        fail(f"{path}: {error}")


def tally(results, expected):
    """One row for each expected case; a case that never reported is a failure."""
    missing = {"passed": False, "misses": ["no result: the case never reported"]}
    return [results.get(name, {"case": name} | missing) for name in expected]


def test_name(case):
    """The cocotb test that runs a case, as a pattern."""
    ratio_case = re.fullmatch(r"ratio_([a-z]+)_(\d+)", case)
    if ratio_case:
        return rf"ratio_lock/corner={ratio_case[1]}/ratio={ratio_case[2]}\b"
    if case.startswith("glitch"):
        return rf"glitch/length={4 if case == 'glitch_four' else 3}\b"
    return rf"\.{case}$"


def simulate(out, results_path, filter_text=None, environment=None, build=True, log_name="test.log"):
    """Builds the RTL with the testbench top and runs the selected tests of test_logic in one Icarus run, which
    write their results to results_path."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail(f"no RTL in {ROOT / 'rtl'}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb is not installed: {error}")

    results_path.unlink(missing_ok=True)
    # A run without its own build must reuse the runner object that built it
    runner = RUNNERS.get(out) if not build else None
    if runner is None:
        runner = RUNNERS[out] = get_runner("icarus")
        runner.build(sources=[*sources, HERE / "logic_top.sv"], hdl_toplevel="logic_top",
                     build_dir=out / "sim_build", timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                     log_file=out / "build.log")
    # Assertion rewriting is kept to the test module: rewriting scipy on import breaks it.
    extra = {"LOGIC_RESULTS": str(results_path), "COCOTB_REWRITE_ASSERTION_FILES": "test_logic.py",
             "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(test_module="test_logic", hdl_toplevel="logic_top", build_dir=out / "sim_build", test_dir=out,
                    extra_env=extra | (environment or {}), log_file=out / log_name,
                    test_filter=filter_text, seed=1)
    except SystemExit:
        pass
    except Exception as error:  # noqa: BLE001 - a crashed run is counted by its caller, case by case
        print(f"logic bench: the simulation stopped: {error!r}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--cases", help="a comma-separated subset of the cases, for a partial run that prints "
                                        "no figure")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    selected = args.cases.split(",") if args.cases else None
    # Each case is one cocotb test of a single Icarus run, so that one simulator process runs at a time.
    filter_text = "|".join(test_name(name) for name in selected) if selected else None
    results_path = out / "results.jsonl"
    simulate(out, results_path, filter_text)

    rows = tally(read_results(results_path), selected or list(CASES))
    with open(out / "cases.csv", "w", newline="") as stream:
        table = csv.DictWriter(stream, fieldnames=["case", "passed", *FIGURES], extrasaction="ignore")
        table.writeheader()
        for row in rows:
            table.writerow(row | {"misses": "; ".join(row.get("misses", []))})
    failures = [row for row in rows if not row["passed"]]
    for row in failures:
        print(f"missed: {row['case']}: {'; '.join(row.get('misses', []))}", file=sys.stderr)
    print(f"simulator CPU {cpu_seconds():.1f} s", file=sys.stderr)
    if selected:
        print(f"partial run of {len(rows)} cases, {len(failures)} missed", file=sys.stderr)
        return

    ratio_rows = [row for row in rows if re.fullmatch(r"ratio_[a-z]+_\d+", row["case"])]
    locks = [row["lock_time_us"] for row in ratio_rows if "lock_time_us" in row]
    errors = [row["freq_error_ppm"] for row in ratio_rows if "freq_error_ppm" in row]
    print(f"cases = {len(rows)}")
    print(f"failures = {len(failures)}")
    if locks and errors:
        print(f"lock_time_max_us = {max(locks):.3f}")
        print(f"freq_error_max_ppm = {max(errors):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
