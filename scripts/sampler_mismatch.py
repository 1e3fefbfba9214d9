import argparse
import os
import re
import sys

import numpy as np

SAMPLES = 30
FIGURES = ("offset_mv", "spread_mv", "nodummy_offset_mv", "nodummy_spread_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(ValueError):
    pass


def read_figures(path):
    """The figures that a frontend_sample run printed, each exactly once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise RecordError(f"{path} prints {match.group(1)} twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"{path}: {line.strip()}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RecordError(f"{path} lacks {missing}")
    if not all(np.isfinite(value) for value in found.values()):
        raise RecordError(f"{path} holds a figure that is not finite")
    return found


def summarise(samples):
    """Mean and sigma (30 seeds, n - 1) of each offset, mean and worst of each spread."""
    if len(samples) != SAMPLES:
        raise RecordError(f"expected {SAMPLES} samples, got {len(samples)}")
    summary = {}
    for prefix in ("", "nodummy_"):
        offset = np.array([sample[f"{prefix}offset_mv"] for sample in samples])
        spread = np.array([sample[f"{prefix}spread_mv"] for sample in samples])
        summary[f"{prefix}offset_mean_mv"] = float(np.mean(offset))
        summary[f"{prefix}offset_sigma_mv"] = float(np.std(offset, ddof=1))
        summary[f"{prefix}spread_mean_mv"] = float(np.mean(spread))
        summary[f"{prefix}spread_worst_mv"] = float(np.max(spread))
    return summary


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", help="the frontend_sample folder of a signoff sim run with --samples 30")
    parser.add_argument("record")
    arguments = parser.parse_args(argv)
    try:
        samples = [read_figures(os.path.join(arguments.bench, f"tt_sample_{index}", "run.log"))
                   for index in range(1, SAMPLES + 1)]
        summary = summarise(samples)
    except RecordError as error:
        print(f"sampler_mismatch: {error}", file=sys.stderr)
        return 1
    with open(arguments.record, "w") as handle:
        handle.write(f"Written by scripts/sampler_mismatch.py (make sampler-mismatch) from {SAMPLES} fixed seeds of the "
                     f"frontend_sample bench at tt, extracted front end, runs in {os.path.relpath(arguments.bench)}.\n")
        for name, value in summary.items():
            handle.write(f"{name} = {value:.4f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
