import math
import os
import subprocess
import sys

import numpy as np
import pytest

from meas import spectrum
from meas.model import (
    BOLTZMANN, Bench, BenchError, code_difference, fit_polynomial, harmonic_terms, nominal_shift, read_harmonic_rows, run_model,
    sine_levels, sndr, started_run, unit_mismatch,
)
from meas.pedestal import ideal_shift
from meas.record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "benches/model_ideal.params")
CENTRE = 0.9


# PEDESTAL POLYNOMIAL
def test_cubic_pedestal_is_recovered():
    inputs = np.linspace(0.2, 1.6, 11)
    x = inputs - CENTRE
    errors = -1.7e-3 - 0.0151 * x + 2.0e-4 * x ** 2 - 3.0e-4 * x ** 3
    fit = fit_polynomial(inputs, errors, CENTRE)
    assert fit["constant"] == pytest.approx(-1.7e-3, rel=1e-9)
    assert fit["linear"] == pytest.approx(-0.0151, rel=1e-9)
    assert fit["second"] == pytest.approx(2.0e-4, rel=1e-6)
    assert fit["third"] == pytest.approx(-3.0e-4, rel=1e-6)


def test_pedestal_fit_refuses_bad_records():
    inputs = np.linspace(0.2, 1.6, 11)
    with pytest.raises(RecordError):
        fit_polynomial(inputs, np.zeros(10), CENTRE)
    with pytest.raises(RecordError):
        fit_polynomial(inputs, np.full(11, np.nan), CENTRE)
    with pytest.raises(RecordError):
        fit_polynomial(np.full(11, 0.9), np.zeros(11), CENTRE)


# HARMONICS
def coherent_held(second, third, cycles=15, record=32, amplitude=0.66):
    phase = 2 * np.pi * cycles * np.arange(record) / record + 0.4
    x = amplitude * np.sin(phase)
    return CENTRE + x + second * x ** 2 + third * x ** 3


@pytest.mark.parametrize("second, third", [(2e-4, -3e-4), (-5e-4, 1e-4)])
def test_harmonic_terms_keep_size_and_sign(second, third):
    terms = harmonic_terms(coherent_held(second, third), 15, CENTRE)
    assert terms["second"] == pytest.approx(second, rel=1e-3)
    assert terms["third"] == pytest.approx(third, rel=1e-2)
    assert terms["hd2_dbc"] == pytest.approx(20 * math.log10(abs(second) * 0.66 / 2), abs=0.05)


def test_harmonic_terms_refuse_a_wrong_carrier_or_short_record():
    with pytest.raises(RecordError):
        harmonic_terms(coherent_held(1e-4, 1e-4, cycles=9), 15, CENTRE)
    with pytest.raises(RecordError):
        harmonic_terms(coherent_held(1e-4, 1e-4)[:6], 15, CENTRE)
    with pytest.raises(RecordError):
        harmonic_terms(coherent_held(1e-4, 1e-4, cycles=16), 16, CENTRE)


def test_harmonic_rows_refuse_garbled_files(tmp_path):
    path = tmp_path / "harmonics.txt"
    with pytest.raises(RecordError):
        read_harmonic_rows(str(path))
    header = " ".join(spectrum.COLUMNS) + "\n"
    row = " ".join(["0", "0.9", "1.8"] + ["0"] * 9) + "\n"
    path.write_text(header + row * 35)
    with pytest.raises(RecordError):
        read_harmonic_rows(str(path))
    path.write_text(header + row * 35 + row.replace("0.9", "nan"))
    with pytest.raises(RecordError):
        read_harmonic_rows(str(path))
    path.write_text(header + row * 36)
    assert read_harmonic_rows(str(path))["held"].size == 36


# SNDR
def test_sndr_of_a_known_spur():
    count = 1024
    n = np.arange(count)
    record = 500 + 300 * np.sin(2 * np.pi * 97 * n / count) + 3 * np.sin(2 * np.pi * 211 * n / count)
    assert sndr(record, 97) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_ideal_quantization():
    levels = sine_levels(0.5, 0.5 * 10 ** (-0.5 / 20), 1987, 4096)
    codes = np.floor(levels * 1024)
    assert sndr(codes, 1987) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_sndr_refuses_wrong_carrier_and_bare_tone():
    n = np.arange(256)
    with pytest.raises(RecordError):
        sndr(np.sin(2 * np.pi * 31 * n / 256), 29)
    with pytest.raises(RecordError):
        sndr(np.cos(2 * np.pi * 31 * n / 256) * 0 + 1, 31)
    with pytest.raises(RecordError):
        sndr([1.0, 2.0, np.nan] * 40, 3)


# CODE COMPARISON
def test_code_difference_takes_the_worst_in_both_orders():
    model = [36, 172, 310, 444]
    transistors = [37, 172, 307, 444]
    assert code_difference(model, transistors) == 3
    assert code_difference(transistors, model) == 3
    assert code_difference(model[::-1], transistors[::-1]) == 3


def test_code_difference_refuses_unequal_records():
    with pytest.raises(RecordError):
        code_difference([1, 2, 3], [1, 2])
    with pytest.raises(RecordError):
        code_difference([], [])


# DAC MISMATCH
def test_unit_mismatch_against_share_of_the_dac():
    unit = 2.645e-15
    capacitances = {f"u{i}": unit for i in range(1024)}
    groups = {"mismatch_p1": (["u0", "u1"], 2), "mismatch_n0": (["u2"], 1)}
    capacitances["u0"] = unit * 1.02
    mismatch, sigma, total = unit_mismatch(capacitances, groups)
    share = total / 1024
    assert mismatch["mismatch_p1"] == pytest.approx(2.02 * unit / (2 * share) - 1, rel=1e-9)
    assert mismatch["mismatch_p1"] == pytest.approx(0.01, abs=1e-4)
    assert mismatch["mismatch_n0"] == pytest.approx(-0.02 / 1024, abs=1e-6)
    assert sigma == pytest.approx(0.02 / 32, rel=0.01)


def counts_of(heavy_bit=None):
    counts = {f"mismatch_{side}{k}": 2 ** k for k in range(9) for side in "pn"}
    counts["termination"] = 2
    if heavy_bit is not None:
        counts[f"mismatch_p{heavy_bit}"] += 1
        counts[f"mismatch_n{heavy_bit}"] += 1
    return counts


def test_nominal_shift_of_a_binary_dac_is_the_ideal_shift():
    for decisions in ([0] * 9, [1] * 9, [1, 0, 1, 1, 0, 0, 1, 0, 1]):
        assert nominal_shift(decisions, counts_of(), 1.4) == pytest.approx(ideal_shift(decisions), abs=1e-12)


def test_nominal_shift_follows_a_heavy_bit_in_both_directions():
    up = [0] * 9
    down = [0, 0, 0, 1, 0, 0, 0, 0, 0]
    heavy = counts_of(heavy_bit=5)
    assert nominal_shift(up, heavy, 1.4) == pytest.approx(1.4 * 512 / 1026, abs=1e-12)
    assert nominal_shift(down, heavy, 1.4) == pytest.approx(1.4 * (479 - 33) / 1026, abs=1e-12)
    step_up = nominal_shift(up, heavy, 1.4) - nominal_shift(down, heavy, 1.4)
    assert step_up == pytest.approx(1.4 * 66 / 1026, abs=1e-12)
    assert nominal_shift(down, heavy, 1.4) < nominal_shift(up, heavy, 1.4)


def test_unit_mismatch_refuses_empty_or_bad_values():
    with pytest.raises(RecordError):
        unit_mismatch({}, {})
    with pytest.raises(RecordError):
        unit_mismatch({"u0": 1e-15, "u1": -1e-15}, {"mismatch_p0": (["u0"], 1)})
    with pytest.raises(RecordError):
        unit_mismatch({"u0": 1e-15}, {"mismatch_p0": ([], 1)})


# COMPARATOR RUNS
def comparator_bench(outputs):
    bench = Bench.__new__(Bench)
    bench.cells = {"comparator", "tripref", "cdac"}
    bench.temp, bench.vdd = 25.0, 1.8
    bench.vrefh, bench.vrefl = 1.6, 0.2
    bench.centre = 0.9
    bench.simulate = lambda name, body: outputs[name]
    return bench


def noise_output(vtrip):
    check = math.sqrt(BOLTZMANN * 298.15 / 1e-12)
    return (f"vtrip_v = {vtrip}\nreset_v = 0.001\ncheck_noise = {check}\n"
            "preamp_gain = 10\npreamp_noise = 0.002\n")


@pytest.mark.parametrize("vtrip", [0.8993, 0.9007])
def test_comparator_keeps_the_nominal_trip_point(vtrip):
    bench = comparator_bench({"model_comparator_offset": "offset_fast_mv = -0.35\n",
                              "model_noise": noise_output(vtrip)})
    offset, noise, trip, gain = bench.comparator()
    assert offset == pytest.approx(-0.35e-3)
    assert noise == pytest.approx(0.2e-3)
    assert trip == pytest.approx(0.9)
    assert gain == pytest.approx(10)


def test_comparator_refuses_a_missing_offset():
    bench = comparator_bench({"model_comparator_offset": "flip point outside the search window\n",
                              "model_noise": noise_output(0.9)})
    with pytest.raises(BenchError):
        bench.comparator()


# MODEL IN ICARUS
def test_ideal_model_gives_ideal_codes(tmp_path):
    levels = [0.2005, 0.25, 0.6214, 0.9003, 1.1786, 1.5995]
    codes = run_model(IDEAL, levels, str(tmp_path / "ideal"), 1)
    assert codes == [math.floor((v - 0.2) / 1.4 * 1024) for v in levels]
    assert codes == [0, 36, 308, 512, 715, 1023]


def test_model_refuses_missing_and_unknown_parameters(tmp_path):
    with open(IDEAL) as handle:
        lines = handle.readlines()
    missing = tmp_path / "missing.params"
    missing.write_text("".join(line for line in lines if not line.startswith("reach")))
    with pytest.raises(BenchError):
        run_model(str(missing), [0.5], str(tmp_path / "missing"), 1)
    unknown = tmp_path / "unknown.params"
    unknown.write_text("".join(lines) + "gain = 1\n")
    with pytest.raises(BenchError):
        run_model(str(unknown), [0.5], str(tmp_path / "unknown"), 1)
    garbled = tmp_path / "garbled.params"
    garbled.write_text("".join(lines).replace("reach = 1", "reach = 1 V"))
    with pytest.raises(BenchError):
        run_model(str(garbled), [0.5], str(tmp_path / "garbled"), 1)


# RUNS STARTED BESIDE OTHERS
def started(tmp_path, script, seconds):
    """A run as Bench.start returns it, with a Python child in place of ngspice."""
    log = tmp_path / "run.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, "-c", script], stdout=handle, stderr=subprocess.STDOUT)
    return started_run("run", "deck title with an error in it", str(tmp_path), str(log), process, seconds / 60)


def test_finish_returns_the_log_of_a_clean_run(tmp_path):
    run = started(tmp_path, "print('deck title with an error in it'); print('held = 0.9')", 30)
    assert "held = 0.9" in Bench.__new__(Bench).finish(run)


@pytest.mark.parametrize("script", ["print('Error: no such vector')", "import sys; sys.exit(3)"])
def test_finish_fails_an_error_or_an_exit_code(tmp_path, script):
    with pytest.raises(BenchError):
        Bench.__new__(Bench).finish(started(tmp_path, script, 30))


def test_finish_ends_a_run_past_its_minutes(tmp_path):
    run = started(tmp_path, "import time; time.sleep(30)", 0.5)
    with pytest.raises(BenchError, match="ran over"):
        Bench.__new__(Bench).finish(run)
    assert run["process"].poll() is not None
