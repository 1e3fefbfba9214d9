import os
import shutil

import numpy as np
import pytest

from meas.record import RecordError
from meas.stress import flatten, main, node_names, read_netlist, watched_devices, worst_stress

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "stress_run.sp")
EXTRACTED = os.path.join(CASES, "stress_extracted.spice")


def schematic():
    return watched_devices(flatten(read_netlist([RUN])))


def extracted():
    return watched_devices(flatten(read_netlist([EXTRACTED, RUN])))


# DEVICE LIST
def test_list_takes_front_end_top_comparator_inputs_and_plates():
    names = [path for path, _, _ in schematic()]
    assert names == ["xadc.xfrontend.xmmain1", "xadc.xfrontend.xbootmain.xminv_n", "xadc.xfrontend.xbootmain.xmoff",
                     "xadc.xfrontend.xmjoin_p", "xadc.xfrontend.xmreleased2_n", "xadc.xdac.xmnp8", "xadc.xdac.xmpp8",
                     "xadc.xcomparator.xjn", "xadc.xcomparator.xrnn", "xadc.xcomparator.xp1"]


def test_nodes_are_named_as_ngspice_names_them():
    devices = {path: terminals for path, _, terminals in schematic()}
    assert devices["xadc.xfrontend.xmmain1"] == {"d": "vin", "g": "xadc.xfrontend.gate_main", "s": "xadc.top", "b": "0"}
    assert devices["xadc.xfrontend.xbootmain.xmoff"]["d"] == "xadc.xfrontend.xbootmain.cascode"
    assert devices["xadc.xdac.xmpp8"] == {"d": "xadc.xdac.bp8", "g": "xadc.dacp8", "s": "xadc.vrefh", "b": "vdda"}


def test_extracted_front_end_comes_first_and_keeps_flat_names():
    devices = {path: terminals for path, _, terminals in extracted()}
    assert "xadc.xfrontend.x1" not in devices  # thick oxide
    assert devices["xadc.xfrontend.x0"]["s"] == "xadc.xfrontend.xbootmain_cascode"
    assert "xadc.xfrontend.xbootmain.cascode" not in node_names(list(extracted()))
    assert not any(path.startswith("xadc.xfrontend.xbootmain.") for path in devices)


@pytest.mark.parametrize("text, message", [
    ("XADC a b c d e f missing\n", "no file defines"),
    ("XADC a b c d e mahsar\n", "ports"),
    ("X1 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "3 terminals"),
    ("M1 a b c 0 nmos\n", "subcircuit instances"),
    ("X1\n", "cannot read"),
    ("%bad a b\n", "cannot read"),
    (".subckt open A\nR1 A 0 1\n", "no .ends"),
    (".include absent.spice\n", "cannot read"),
])
def test_unreadable_netlist_fails(tmp_path, text, message):
    deck = tmp_path / "run.sp"
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path)
    deck.write_text(".include stress_cells.spice\n.subckt mahsar VIN CLK EN VDDA VDDD VSS\n.ends\n" + text)
    with pytest.raises(RecordError, match=message):
        flatten(read_netlist([str(deck)]))


def test_netlist_without_watched_devices_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("XB a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n.include " + os.path.join(CASES, "stress_cells.spice"))
    with pytest.raises(RecordError, match="no thin-oxide device"):
        watched_devices(flatten(read_netlist([str(deck)])))


def test_left_out_subcircuits_are_passed_over(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("X1 a b c unknown_logic\n")
    assert flatten(read_netlist([str(deck)]), leave_out=("unknown_",)) == []


# STRESS
def flat(value):
    return np.full(4, value, dtype=float)


def pair_of_switches():
    return [("xa", "sky130_fd_pr__nfet_01v8", {"d": "a", "g": "ga", "s": "top", "b": "0"}),
            ("xb", "sky130_fd_pr__pfet_01v8", {"d": "b", "g": "gb", "s": "top", "b": "vdda"})]


def voltages(**levels):
    base = {name: flat(0.0) for name in ("a", "b", "ga", "top")} | {"gb": flat(1.8), "vdda": flat(1.8)}
    return base | levels


def test_known_peak_and_its_time():
    waves = voltages(a=np.array([0.0, 2.3, 0.5, 0.0]))
    peak, device, pair, when = worst_stress(pair_of_switches(), waves, np.array([0.0, 1e-9, 2e-9, 3e-9]))
    assert peak == pytest.approx(2.3)
    assert device == "xa" and pair in ("gd", "ds", "db") and when == pytest.approx(1e-9)


def test_top_below_ground_under_an_off_pfet():
    waves = voltages(top=np.array([0.9, -0.5, 0.2, 0.2]), gb=flat(1.7))
    peak, device, pair, _ = worst_stress(pair_of_switches(), waves)
    assert peak == pytest.approx(2.3)
    assert (device, pair) == ("xb", "sb")


@pytest.mark.parametrize("first, second", [(2.1, 1.9), (1.9, 2.1)])
def test_worst_device_in_either_order(first, second):
    waves = voltages(a=flat(first), b=flat(1.8 - second))
    peak, device, _, _ = worst_stress(pair_of_switches(), waves)
    assert peak == pytest.approx(max(first, second))
    assert device == ("xa" if first > second else "xb")


def test_gate_bulk_counts_only_with_the_channel_off():
    switch = [("xs", "sky130_fd_pr__nfet_01v8", {"d": "d", "g": "g", "s": "s", "b": "0"})]
    on = {"g": flat(2.6), "d": flat(1.0), "s": flat(1.0)}
    off = {"g": flat(0.2), "d": flat(1.0), "s": flat(1.0)}
    off_high = {"g": flat(2.2), "d": flat(2.2), "s": flat(2.2)}
    assert worst_stress(switch, on)[:3:2] == (pytest.approx(1.6), "gs")
    assert worst_stress(switch, off)[0] == pytest.approx(1.0)
    assert worst_stress(switch, off_high)[0] == pytest.approx(2.2)
    assert worst_stress(switch, off_high)[2] in ("db", "sb", "gb")


def test_missing_waveform_fails():
    waves = voltages()
    del waves["top"]
    with pytest.raises(RecordError, match="no waveform for node top"):
        worst_stress(pair_of_switches(), waves)


def test_empty_list_fails():
    with pytest.raises(RecordError):
        worst_stress([], voltages())


# WHOLE RUN
def write_record(path, track_at, before, after, leave_out=()):
    """Every watched node of the case at 0 V but VDDA; TOP steps from one value to another at 40 ns."""
    time = np.arange(0, 100e-9, 0.5e-9)
    columns = {"time": time}
    for name in node_names(schematic()):
        if name not in leave_out:
            columns[name] = np.zeros(time.size)
    columns["xadc.track"] = np.where(time >= track_at, 1.8, 0.0)
    columns["vdda"] = np.full(time.size, 1.8)
    columns["xadc.top"] = np.where(time < 40e-9, before, after)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def run(tmp_path, *options):
    return main(["stress", str(tmp_path / "sequence.txt"), "--netlist", RUN, *options])


def test_window_opens_at_the_first_track(tmp_path, capsys):
    write_record(tmp_path / "sequence.txt", 50e-9, -0.7, -0.3)
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "stress_max_v = 2.1\n" in out  # JOIN's pfet, VDDA against TOP
    assert "worst device xadc.xfrontend.xmjoin_p pair sb" in out
    assert "worst in xadc.xdac: 1.800 V" in out


def test_window_from_zero_takes_the_start(tmp_path, capsys):
    write_record(tmp_path / "sequence.txt", 50e-9, -0.7, -0.3)
    assert run(tmp_path, "--from", "zero") == 0
    assert "stress_max_v = 2.5\n" in capsys.readouterr().out


def test_record_without_track_fails(tmp_path):
    write_record(tmp_path / "sequence.txt", 1.0, 0.9, 0.9)
    assert run(tmp_path) == 1


def test_record_missing_a_node_fails(tmp_path, capsys):
    write_record(tmp_path / "sequence.txt", 10e-9, 0.9, 0.9, leave_out=("xadc.xdac.bp8",))
    assert run(tmp_path) == 1
    assert "xadc.xdac.bp8" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    write_record(tmp_path / "sequence.txt", 10e-9, 0.9, 0.9)
    with open(tmp_path / "sequence.txt", "a") as handle:
        handle.write("1e-7 0.5 nonsense\n")
    assert run(tmp_path) == 1


def test_run_folder_is_read_by_default(tmp_path, monkeypatch, capsys):
    shutil.copy(RUN, tmp_path / "run.sp")
    shutil.copy(os.path.join(CASES, "stress_cells.spice"), tmp_path)
    write_record(tmp_path / "sequence.txt", 10e-9, 0.9, 0.9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stress"]) == 0
    assert "10 devices" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    write_record(tmp_path / "sequence.txt", 10e-9, 0.9, 0.9)
    assert main(["stress", str(tmp_path / "sequence.txt"), "--netlist", str(tmp_path / "absent.sp")]) == 1
