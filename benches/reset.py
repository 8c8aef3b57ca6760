"""Reset bench: every output bit of the control logic known at fixed cycles after reset release (Icarus)."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl/tb/reset_tb.sv"

# output name and width, as reset_tb prints them
OUTPUTS = {
    "en": 1,
    "band": 5,
    "icp": 5,
    "ratio": 5,
    "cp_en": 1,
    "force": 1,
    "fsel": 2,
    "trim": 1,
    "lock": 1,
    "reg_rdata": 16,
}
SAMPLE = re.compile(r"sample cycle=(\d+)((?: [a-z_]+=[01xzXZ]+)+)")
DONE = re.compile(r"reset_test_done samples=(\d+)")
TIMEOUT_S = 120


class ResetLogError(ValueError):
    pass


def count_outputs(text):
    """Output bits checked (bits times sample points) and how many of them read x or z."""
    checked = unknown = samples = 0
    cycles = []
    finished = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("sample"):
            match = SAMPLE.fullmatch(line)
            if not match:
                raise ResetLogError(f"unparsed sample line: {line!r}")
            pairs = [item.split("=") for item in match.group(2).split()]
            fields = dict(pairs)
            if len(fields) != len(pairs) or set(fields) != set(OUTPUTS):
                raise ResetLogError(f"sample line without exactly the outputs {sorted(OUTPUTS)}: {line!r}")
            for name, width in OUTPUTS.items():
                value = fields[name].lower()
                if len(value) != width:
                    raise ResetLogError(f"{name} has {len(value)} bits, not {width}: {line!r}")
                unknown += sum(bit in "xz" for bit in value)
                checked += width
            cycles.append(int(match.group(1)))
            samples += 1
        elif line.startswith("reset_test_done"):
            match = DONE.fullmatch(line)
            if not match or finished is not None:
                raise ResetLogError(f"unparsed or repeated end line: {line!r}")
            finished = int(match.group(1))
    if finished is None:
        raise ResetLogError("the testbench did not reach its end")
    if samples == 0 or finished != samples:
        raise ResetLogError(f"{samples} sample lines against {finished} reported")
    if cycles != sorted(set(cycles)):
        raise ResetLogError(f"sample cycles out of order or repeated: {cycles}")
    return checked, unknown


def simulate(folder):
    """Compile and run reset_tb with Icarus, and return its log."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetLogError("no RTL in rtl/")
    image = folder / "reset_tb.vvp"
    log = folder / "reset_tb.log"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(TESTBENCH)],
                           capture_output=True, text=True, timeout=TIMEOUT_S)
    if build.returncode != 0:
        raise ResetLogError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetLogError(f"vvp exited with {run.returncode}, log in {log}")
    return run.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        checked, unknown = count_outputs(simulate(folder))
    except (ResetLogError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"reset test failed: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"icarus CPU {usage.ru_utime + usage.ru_stime:.2f} s", file=sys.stderr)
    print(f"outputs_checked = {checked}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
