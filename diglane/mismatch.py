"""Threshold mismatch for ASAP7 FinFET instances, drawn from a seeded generator."""

import re

import numpy as np

SIGMA_ONE_FIN = 0.020  # V, one fin, 1 sigma
FINFET = re.compile(r"^(N\S*)\s+(\S+\s+){4}[np]mos_\w+\b.*$", re.I)


def sigma(nfin, multiplier=1):
    return SIGMA_ONE_FIN / np.sqrt(nfin * multiplier)


def apply(netlist, seed):
    """The netlist with a delvtrand on every FinFET instance, sigma = 20 mV / sqrt(nfin * m)."""
    generator = np.random.default_rng(seed)
    lines = []
    for line in netlist.split("\n"):
        if FINFET.match(line) and "delvtrand" not in line.lower():
            fins = re.search(r"\bnfin\s*=\s*(\d+)", line, re.I)
            multiplier = re.search(r"\bm\s*=\s*(\d+)", line, re.I)
            if not fins:
                raise ValueError(f"no nfin on {line}")
            offset = generator.normal(0.0, sigma(int(fins[1]), int(multiplier[1]) if multiplier else 1))
            line = f"{line} delvtrand={offset:.6e}"
        lines.append(line)
    return "\n".join(lines)
