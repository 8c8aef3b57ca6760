import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from diglane import measure

SPEC = importlib.util.spec_from_file_location("spur", Path(__file__).resolve().parent.parent / "benches" / "spur.py")
spur = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(spur)


def feedback_wave(line, t, vdd=0.7):
    """Evaluate the B-source line of the feedback clock at the times t."""
    expression = line.split("v=", 1)[1].replace("{vdd}", str(vdd))
    ternary = re.compile(r"\(time < ([-+.eE0-9]+) \? ([^()?:]+|\([^?]*\)) : ([-+.eE0-9]+)\)")
    while "?" in expression:
        expression, count = ternary.subn(r"(np.where(time < \1, \2, \3))", expression)
        assert count, expression
    expression = expression.replace("tanh", "np.tanh").replace("sin", "np.sin").replace("pi", "np.pi")
    return eval(expression, {"np": np, "time": t})


@pytest.mark.parametrize("offsets", [[0.0, -10e-12], [0.0, 10e-12], [5e-12], [-20e-12, 0.0, 15e-12]])
def test_feedback_edges_follow_the_plan(offsets):
    segments, cycles = spur.plan(offsets)
    t = np.arange(0, spur.FIRST_EDGE + (cycles - 0.5) * spur.PERIOD, 0.1e-12)
    edges = measure.crossings(t, feedback_wave(spur.feedback(segments), t), 0.35)
    assert len(edges) == cycles
    expected = []
    for offset, first, sampled_from, sampled in segments:
        count = sampled_from - first + sampled
        expected += [spur.FIRST_EDGE + (first + k) * spur.PERIOD + offset for k in range(count)]
    # A positive offset is a feedback edge that lags the reference
    assert edges == pytest.approx(expected, abs=0.05e-12)


def test_edge_move_leaves_the_feedback_low():
    segments, cycles = spur.plan([0.0, 20e-12])
    move = spur.FIRST_EDGE + (segments[1][1] - 0.25) * spur.PERIOD
    t = np.linspace(move - 50e-12, move + 50e-12, 1001)
    assert np.max(feedback_wave(spur.feedback(segments), t)) < 1e-6


def test_plan_samples_after_each_move():
    segments, cycles = spur.plan([0.0, -10e-12])
    assert [segment[0] for segment in segments] == [0.0, -10e-12]
    assert segments[0][2] == spur.FIRST_SKIP and segments[1][2] == segments[1][1] + spur.SKIP
    assert cycles == spur.FIRST_SKIP + spur.SKIP + 2 * spur.SEGMENT
    assert spur.plan([3e-12])[1] == spur.FIRST_SKIP + spur.FINAL
