"""Phase spacing: each adjacent spacing's error from T/8, and its spread over mismatch seeds."""

import numpy as np

from diglane.measure import MeasureError, crossings

PHASES = 8


def rising_edges(time, waves, level):
    """Rising crossings of level, one array for each phase."""
    if len(waves) != PHASES:
        raise MeasureError(f"{len(waves)} phases, not {PHASES}")
    return [crossings(time, wave, level) for wave in waves]


def spacing_errors(edges, start, stop, periods):
    """Error from T/8 of each adjacent spacing (ph0 to ph1, ..., ph7 to the next ph0), averaged over every whole
    spacing between start and stop, from the rising edge times of each phase (edges[k] for phk). T is the mean
    of the eight-edge spans there. The edges must follow in phase order, and every spacing must occur at least
    periods times."""
    if len(edges) != PHASES:
        raise MeasureError(f"edges of {len(edges)} phases, not {PHASES}")
    times, labels = [], []
    for phase, found in enumerate(edges):
        found = np.asarray(found, dtype=float)
        if found.ndim != 1 or not np.all(np.isfinite(found)):
            raise MeasureError(f"ph{phase} has edge times that are not a 1-D array of finite values")
        found = found[(found >= start) & (found <= stop)]
        times.append(found)
        labels.append(np.full(len(found), phase))
    times, labels = np.concatenate(times), np.concatenate(labels)
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]
    if len(times) < PHASES + 1:
        raise MeasureError(f"{len(times)} edges between {start:g} and {stop:g} s, short of one period")

    wrong = np.nonzero(labels[1:] != (labels[:-1] + 1) % PHASES)[0]
    if len(wrong):
        at = wrong[0] + 1
        raise MeasureError(f"ph{labels[at]} rises at {times[at]:.6g} s after ph{labels[at - 1]}, out of phase order")

    period = float(np.mean(times[PHASES:] - times[:-PHASES]))
    spacings, first = np.diff(times), labels[:-1]
    errors = np.zeros(PHASES)
    for phase in range(PHASES):
        found = spacings[first == phase]
        if len(found) < periods:
            raise MeasureError(f"the spacing after ph{phase} occurs {len(found)} times, short of {periods}")
        errors[phase] = found.mean() - period / PHASES
    return errors


def spread(errors):
    """(largest |mean| + 3 sigma, its spacing, means, sigmas) over the spacings of errors[seed][spacing]."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] != PHASES or not np.all(np.isfinite(errors)):
        raise MeasureError(f"the spread needs two seeds or more of {PHASES} finite spacing errors")
    means, sigmas = errors.mean(axis=0), errors.std(axis=0, ddof=1)
    figures = np.abs(means) + 3 * sigmas
    worst = int(np.argmax(figures))
    return float(figures[worst]), worst, means, sigmas
