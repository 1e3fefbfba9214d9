import os

import numpy as np
import pytest

from meas.record import RecordError
from meas.stress import (as_extracted, extracted_name, flatten, frontend_devices, main, node_names, read_subcircuits,
                         worst_stress)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(os.path.dirname(__file__), "cases", "stress_block.spice")


def devices():
    return flatten(read_subcircuits([CASE]), "block", "xtop", ["a", "b", "vdd", "0"])


def test_flatten_names_nodes_as_ngspice_does():
    found = devices()
    assert [path for path, _, _ in found] == ["xtop.xp1.xm1", "xtop.xp1.xm2", "xtop.xp2.xm1", "xtop.xp2.xm2"]
    assert found[0][2] == {"d": "b", "g": "a", "s": "xtop.xp1.mid", "b": "0"}
    assert node_names(found) == ["a", "b", "vdd", "xtop.xp1.mid", "xtop.xp2.mid"]


def flat(value):
    return np.full(4, value, dtype=float)


def voltages(**levels):
    base = {"a": flat(0.0), "b": flat(0.0), "vdd": flat(1.8), "xtop.xp1.mid": flat(0.0), "xtop.xp2.mid": flat(0.0)}
    base.update({name.replace("_", "."): value for name, value in levels.items()})
    return base


def test_known_peak_on_drain_source():
    waves = voltages(b=np.array([0.0, 2.3, 0.5, 0.0]))
    peak, device, pair = worst_stress(devices(), waves)
    assert peak == pytest.approx(2.3)
    assert device == "xtop.xp1.xm1" and pair in ("gd", "ds", "db")


@pytest.mark.parametrize("first, second", [(2.1, 1.9), (1.9, 2.1)])
def test_worst_device_in_either_order(first, second):
    waves = voltages(xtop_xp1_mid=flat(first), xtop_xp2_mid=flat(second))
    peak, device, _ = worst_stress(devices(), waves)
    assert peak == pytest.approx(max(first, second))
    assert device.startswith("xtop.xp1" if first > second else "xtop.xp2")


def test_gate_bulk_counts_only_with_the_channel_off():
    switch = os.path.join(os.path.dirname(__file__), "cases", "stress_switch.spice")
    found = flatten(read_subcircuits([switch]), "switch", "xs", ["g", "d", "s", "0"])
    on = {"g": flat(2.6), "d": flat(1.0), "s": flat(1.0)}
    off = {"g": flat(0.2), "d": flat(1.0), "s": flat(1.0)}
    off_high = {"g": flat(2.2), "d": flat(2.2), "s": flat(2.2)}
    assert worst_stress(found, on)[:3:2] == (pytest.approx(1.6), "gs")
    assert worst_stress(found, off)[0] == pytest.approx(1.0)
    assert worst_stress(found, off_high)[0] == pytest.approx(2.2)
    assert worst_stress(found, off_high)[2] in ("db", "sb", "gb")


def test_missing_waveform_fails():
    waves = voltages()
    del waves["xtop.xp2.mid"]
    with pytest.raises(RecordError, match="no waveform"):
        worst_stress(devices(), waves)


def test_unknown_subcircuit_fails():
    with pytest.raises(RecordError):
        flatten(read_subcircuits([CASE]), "nothing", "x", [])


# EXTRACTED NAMES
def test_extracted_names_join_the_path_below_the_drawn_cell():
    assert extracted_name("xadc.xfrontend.xbootmain.cascode") == "xadc.xfrontend.xbootmain_cascode"
    assert extracted_name("xadc.xfrontend.node_b") == "xadc.xfrontend.node_b"
    assert extracted_name("xadc.top") == "xadc.top"
    assert extracted_name("xadc.xfrontendx.a.b") == "xadc.xfrontendx.a.b"


def test_extracted_devices_keep_their_terminals():
    found = as_extracted(devices(), drawn="xtop")
    assert found[0][2] == {"d": "b", "g": "a", "s": "xtop.xp1_mid", "b": "0"}
    assert node_names(found) == ["a", "b", "vdd", "xtop.xp1_mid", "xtop.xp2_mid"]


def test_front_end_probes_use_extracted_names():
    names = node_names(frontend_devices())
    assert "xadc.xfrontend.xbootmain_cascode" in names
    assert "xadc.xfrontend.xbootdummy_pass_gate" in names
    assert not any(name.count(".") > 2 for name in names)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RecordError):
        read_subcircuits([str(tmp_path / "absent.spice")])


# WHOLE FRONT-END RECORD
def front_end_record(path, track_at, before, after):
    """Every front-end node at 0 V but VDDA; TOP steps from one value to another at 40 ns."""
    names = node_names(frontend_devices())
    time = np.arange(0, 100e-9, 0.5e-9)
    columns = {"time": time}
    for name in names:
        columns[f"v({name})"] = np.zeros(time.size)
    columns["v(xadc.track)"] = np.where(time >= track_at, 1.8, 0.0)
    columns["v(vdda)"] = np.full(time.size, 1.8)
    columns["v(xadc.top)"] = np.where(time < 40e-9, before, after)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def test_window_opens_at_the_first_track(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "sequence.txt"
    front_end_record(record, 50e-9, 2.5, 2.1)
    assert main(["stress", str(record)]) == 0
    assert "stress_max_v = 2.1\n" in capsys.readouterr().out


def test_spike_after_the_first_track_counts(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "sequence.txt"
    front_end_record(record, 10e-9, 2.6, 2.3)
    assert main(["stress", str(record)]) == 0
    assert "stress_max_v = 2.6\n" in capsys.readouterr().out


def test_record_without_track_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    record = tmp_path / "sequence.txt"
    front_end_record(record, 1.0, 0.9, 0.9)
    assert main(["stress", str(record)]) == 1

