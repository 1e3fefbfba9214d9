import os

import numpy as np
import pytest

import meas.power as power
from meas.record import RecordError

CASES = os.path.join(os.path.dirname(__file__), "cases")
REPORT = os.path.join(CASES, "opensta_power_fast.rpt")
FAST = 1 / 24e6
SLOW = 1 / 6e6


def rewrite(tmp_path, old, new):
    with open(REPORT) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "power.rpt"
    path.write_text(text.replace(old, new))
    return str(path)


# REPORT
def test_report_total_known_answer():
    assert power.report_total_uw(REPORT) == pytest.approx(59.4, abs=1e-9)


def test_report_unit_prefix(tmp_path):
    # The same digits in mW and in uW
    path = rewrite(tmp_path, "Power (Watts)", "Power (mW)")
    assert power.report_total_uw(path) == pytest.approx(0.0594, rel=1e-9)
    path = rewrite(tmp_path, "Power (Watts)", "Power (uW)")
    assert power.report_total_uw(path) == pytest.approx(59.4e-6, rel=1e-9)


def test_report_without_total_fails(tmp_path):
    path = rewrite(tmp_path, "Total                  5.25e-05", "Sum                    5.25e-05")
    with pytest.raises(power.PowerError, match="Total row"):
        power.report_total_uw(path)


def test_report_garbled_total_fails(tmp_path):
    path = rewrite(tmp_path, "6.97e-06   7.53e-10   5.94e-05", "6.97e-06   n/a   5.94e-05")
    with pytest.raises(power.PowerError, match="garbled"):
        power.report_total_uw(path)
    path = rewrite(tmp_path, "7.53e-10   5.94e-05 100.0%", "7.53e-10")
    with pytest.raises(power.PowerError, match="garbled"):
        power.report_total_uw(path)


def test_report_total_must_be_its_sum(tmp_path):
    path = rewrite(tmp_path, "7.53e-10   5.94e-05", "7.53e-10   2.97e-05")
    with pytest.raises(power.PowerError, match="sum"):
        power.report_total_uw(path)


def test_report_unit_must_be_known(tmp_path):
    with pytest.raises(power.PowerError, match="unit"):
        power.report_total_uw(rewrite(tmp_path, "Power (Watts)", "Power"))
    with pytest.raises(power.PowerError, match="unit"):
        power.report_total_uw(rewrite(tmp_path, "Power (Watts)", "Power (kcal)"))


def test_report_missing_or_empty_fails(tmp_path):
    with pytest.raises(power.PowerError, match="cannot read"):
        power.report_total_uw(str(tmp_path / "absent.rpt"))
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(power.PowerError):
        power.report_total_uw(str(empty))


# AVERAGING
def test_average_of_a_ramp_on_uneven_points():
    time = np.array([0.0, 0.1, 0.7, 1.0, 2.0])
    assert power.average(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0)


def test_average_keeps_the_area_of_a_spike():
    # 1 A for 1 ns in a 1 us window is 1 mA on average
    time = np.array([0.0, 10e-9, 10.5e-9, 11e-9, 1e-6])
    current = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    assert power.average(time, current, 0.0, 1e-6) == pytest.approx(0.5e-3)
    assert power.average(time, current, 11e-9, 1e-6) == pytest.approx(0.0)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(RecordError):
        power.average(time, time, 0.5, 1.5)
    with pytest.raises(RecordError):
        power.average(time, time, 0.6, 0.6)


def test_window_power_signs():
    time = np.array([0.0, 1.0])
    table = {
        "time": time,
        "vdda_current": np.full(2, -10e-6),
        "vddd_current": np.full(2, -2e-6),
        "vrefh_current": np.full(2, -5e-6),
        "vrefl_current": np.full(2, 5e-6),
    }
    result = power.window_power(table, 0.0, 1.0, 1.8, 1.6, 0.2)
    assert result["analog_uw"] == pytest.approx(18.0)
    assert result["reference_uw"] == pytest.approx(7.0)
    assert result["logic_transistor_uw"] == pytest.approx(3.6)


# FRAMES AND CODES
def test_schedule_keeps_four_whole_frames_in_each_mode():
    times = power.schedule(FAST, SLOW)
    fast_from, fast_to = times["windows"]["fast"]
    low_from, low_to = times["windows"]["low"]
    assert fast_from == pytest.approx(29.5 * FAST)
    assert fast_to == pytest.approx(77.5 * FAST) == pytest.approx(low_from)
    assert low_to - low_from == pytest.approx(48 * SLOW)
    assert times["stop"] == pytest.approx(low_to)
    # LP is taken at the rising edge that starts the first low-power frame
    assert fast_to - 12 * FAST < times["mode"] < fast_to - FAST


def test_clock_switches_period_on_a_rising_edge():
    times = power.schedule(FAST, SLOW)
    points = power.clock_points(FAST, SLOW, times)
    moments = [time for time, _ in points]
    assert all(later >= earlier for earlier, later in zip(moments, moments[1:]))
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value == "0" and after == "{vdd}"]
    assert len(rises) == 77 + 48
    assert rises[0] == pytest.approx(0.5 * FAST)
    assert np.diff(rises[:77]) == pytest.approx(np.full(76, FAST))
    assert rises[77] == pytest.approx(times["switch"])
    assert np.diff(rises[77:]) == pytest.approx(np.full(47, SLOW))


def test_codes_pass_when_converted():
    inputs = [0.375, 0.725, 1.075, 1.425] * 2
    power.check_codes(inputs, [115, 370, 625, 880, 116, 371, 626, 881])


@pytest.mark.parametrize("codes", [
    [115, 370, 625, 880, 116, 371, 626],
    [115, 370, 625, 880, 116, 371, 626, 1023],
    [115, 370, 625, 880, 0, 371, 626, 881],
])
def test_codes_fail_when_stuck_or_missing(codes):
    with pytest.raises(RecordError):
        power.check_codes([0.375, 0.725, 1.075, 1.425] * 2, codes)


def test_codes_fail_when_not_rising():
    with pytest.raises(RecordError, match="rise"):
        power.check_codes([0.4, 0.41, 1.075, 1.425] * 2, [146, 145, 640, 896, 146, 153, 640, 896])


# DECKS
def test_logic_cells_takes_only_what_is_placed(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet\n.ends\n"
                       ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("X1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1\nX2 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n"
                    "* X3 a 0 0 vdd vdd y sky130_fd_sc_hd__nand2_1 is not placed in a comment\n")
    text = power.logic_cells([str(deck)], str(library), {"sky130_fd_sc_hd__buf_2"})
    assert "sky130_fd_sc_hd__inv_1" in text
    assert "buf_2" not in text and "nand2_1" not in text
    deck.write_text("X1 a 0 0 vdd vdd y\n+ sky130_fd_sc_hd__nand2_1\n")
    assert "nand2_1" in power.logic_cells([str(deck)], str(library), set())
    deck.write_text("X1 a 0 0 vdd vdd y sky130_fd_sc_hd__xor9_1\n")
    with pytest.raises(power.PowerError, match="xor9_1"):
        power.logic_cells([str(deck)], str(library), set())


def test_main_fails_before_simulating_without_a_report(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8", "SIGNOFF_VREFH": "1.6",
                        "SIGNOFF_VREFL": "0.2", "SIGNOFF_FCLK_FAST": "24e6", "SIGNOFF_FCLK_LOW": "6e6"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(power, "LOGIC_REPORTS", {"fast": REPORT, "low": str(tmp_path / "absent.rpt")})

    def simulate(*arguments):
        raise AssertionError("simulated without a report")

    monkeypatch.setattr(power, "simulate", simulate)
    assert power.main() == 1


def test_main_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main() == 1


def test_deck_has_every_field_filled(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt tripref VREFH VREFL VTRIP VSS\n.ends\n")
    times, fields = power.stimulus(FAST, SLOW)
    deck = power.write_deck(str(tmp_path), str(tmp_path / "header.spice"), str(netlist), fields)
    text = open(deck).read()
    assert "${" not in text
    assert f".tran {FAST / 20:.9e} {times['stop']:.9e}" in text
    cells = (tmp_path / "logic_cells.spice").read_text()
    assert ".subckt sky130_fd_sc_hd__buf_2 " in cells
