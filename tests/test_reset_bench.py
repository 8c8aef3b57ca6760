import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches/reset.py")
reset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reset)

BITS = sum(reset.OUTPUTS.values())


def sample(cycle, **changes):
    values = {name: "0" * width for name, width in reset.OUTPUTS.items()}
    values.update(changes)
    return f"sample cycle={cycle} " + " ".join(f"{name}={value}" for name, value in values.items())


def log(*lines, samples=None):
    count = len(lines) if samples is None else samples
    return "\n".join([*lines, f"reset_test_done samples={count}", "reset_tb.sv:76: $finish called at 1945600 (1ps)"])


# CANNED LOGS
def test_clean_samples_count_every_bit():
    assert reset.count_outputs(log(sample(1), sample(5), sample(10, band="10000"))) == (3 * BITS, 0)


def test_one_unknown_bit_is_counted():
    assert reset.count_outputs(log(sample(1), sample(2, reg_rdata="0000000x00000000"))) == (2 * BITS, 1)


def test_high_impedance_and_upper_case_are_counted():
    assert reset.count_outputs(log(sample(1, lock="z", fsel="X1"), sample(2))) == (2 * BITS, 2)


@pytest.mark.parametrize("text", [
    "",
    "sample cycle=1 en=1\n",
    log(sample(1), sample(2), samples=3),
    log(sample(1)).replace("reset_test_done samples=1", ""),
    log(sample(1, band="0000")),
    log(sample(1, icp="01q11")),
    log(sample(1).replace(" trim=0", "")),
    log(sample(1) + " trim=0"),
    log(sample(2), sample(1)),
    log(sample(1)) + "\nreset_test_done samples=1",
])
def test_missing_or_garbled_logs_fail(text):
    with pytest.raises(reset.ResetLogError):
        reset.count_outputs(text)


# ICARUS RUNS
# Both simulations take well under a second.
def test_reset_testbench_leaves_no_output_unknown(tmp_path):
    checked, unknown = reset.count_outputs(reset.simulate(tmp_path))
    assert (checked, unknown) == (12 * BITS, 0)


def test_smoke_testbench_walks_the_sequence_to_lock(tmp_path):
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    image = tmp_path / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "smoke_tb", "-o", str(image), *sources,
                    str(ROOT / "rtl/tb/smoke_tb.sv")], check=True, timeout=60)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout
    assert "smoke_passed" in run.stdout
