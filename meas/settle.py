import os
import sys

import numpy as np

from meas.record import RecordError, falling_edges, print_figure, read_table, rising_edges, value_at

AHEAD = 0.2e-9
LSB = 1.4 / 1024
NEAR_TRIP = 16 * LSB
NODES = {
    "source": "vsource", "top": "xadc.top", "aux": "xadc.xfrontend.aux", "node_b": "xadc.xfrontend.node_b",
    "gate": "xadc.xcomparator.inp", "reference": "xadc.xcomparator.inn", "trip": "xadc.vtrip",
    "track": "xadc.track", "join": "xadc.join", "strobe": "xadc.strobe", "supply": "vdda",
}


def settling(table):
    """Worst residue of each pass switch at the end of its window, in mV.

    At each sampling edge: the main switch (TOP to the source), the aux T/H (its hold node to the source)
    and both comparator resets (each gate to VTRIP). At each JOIN: node B to the aux hold node (end of
    DRIVE). Just before each strobe: JOIN (node B to TOP) and the comparator's input switch (its gate to
    TOP). The input switch counts only where TOP is within 16 LSB of the trip point, since farther out a
    lag of a few millivolts cannot turn a decision; its worst lag anywhere is given apart, not judged.
    """
    time = table["time"]
    threshold = 0.5 * float(np.median(table["supply"]))
    samples = falling_edges(time, table["track"], threshold)
    joins = rising_edges(time, table["join"], threshold)
    strobes = rising_edges(time, table["strobe"], threshold)
    # The first frame after EN rises is discarded while the bootstraps charge, so its edges are skipped.
    if len(samples) < 2:
        raise RecordError("the record holds fewer than two sampling edges")
    samples = samples[1:]
    joins = [t for t in joins if t > samples[0]]
    strobes = [t for t in strobes if t > samples[0]]
    if not joins or not strobes:
        raise RecordError("the record holds no JOIN or strobe after the discarded frame")

    def near_trip(when):
        return abs(value_at(time, table["top"], when) - value_at(time, table["trip"], when)) < NEAR_TRIP

    def gap(a, b, when):
        return abs(value_at(time, table[a], when) - value_at(time, table[b], when)) * 1e3

    residue = {
        "main": max(gap("top", "source", t - AHEAD) for t in samples),
        "aux": max(gap("aux", "source", t - AHEAD) for t in samples),
        "reset_gate": max(gap("gate", "trip", t - AHEAD) for t in samples),
        "reset_reference": max(gap("reference", "trip", t - AHEAD) for t in samples),
        "drive": max(gap("node_b", "aux", t - AHEAD) for t in joins),
        "input_switch": max((gap("gate", "top", t - AHEAD) for t in strobes if near_trip(t - AHEAD)), default=0.0),
        "input_switch_far": max(gap("gate", "top", t - AHEAD) for t in strobes),
        "join": max(gap("node_b", "top", t - AHEAD) for t in strobes),
    }
    return residue


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "sequence.txt")
    try:
        table = read_table(path, ["time"] + list(NODES.values()))
        residue = settling({name: table[column] for name, column in NODES.items()} | {"time": table["time"]})
        for name, value in residue.items():
            print_figure(f"settle_{name}_mv", value)
        print_figure("settle_mv", max(value for name, value in residue.items() if name != "input_switch_far"))
    except RecordError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
