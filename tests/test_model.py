# ----------------------------------------------------------------------------
# test_model.py   known answers of the model and its extraction
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402
import model  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.2
CELL_TOP = "spuram_model_tb"
CELL_SOURCES = ["model/spuram_model.sv", "model/spuram_model_tb.sv"]
INPUT_V = 0.3


# ----------------------------------------------------------------------------
# One cell through the model
# ----------------------------------------------------------------------------

def one_cell(folder, **parameters):
    """Values that the one-cell testbench writes: the input, then each read
    and the reset level after it."""
    name = "cell_" + "_".join(f"{key}{value}" for key, value in sorted(parameters.items()))
    name = "".join(char if char.isalnum() else "_" for char in name)
    vvp = model.build_model(str(folder), name, CELL_TOP, CELL_SOURCES, parameters)
    output = os.path.join(str(folder), f"{name}.txt")
    status = os.system(f"vvp -n {vvp} +out={output} > /dev/null")
    assert status == 0
    values = {"write": [], "read": [], "reset": []}
    with open(output) as handle:
        for line in handle:
            kind, value = line.split()
            values[kind].append(float(value))
    return values


def test_infinite_gain_returns_the_input(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=1e12, INPUT_V=INPUT_V)
    assert values["write"] == [pytest.approx(INPUT_V)]
    assert values["read"][0] == pytest.approx(INPUT_V, abs=1e-7)


def test_gain_of_99_reads_one_percent_low(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=99.0, INPUT_V=INPUT_V)
    assert values["read"][0] == pytest.approx(0.99 * INPUT_V, abs=1e-7)


def test_offset_cancels_and_sits_on_the_reset_output(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=1e12, OFFSET_V=0.05, INPUT_V=-INPUT_V)
    assert values["read"][0] == pytest.approx(-INPUT_V, abs=1e-7)
    assert values["reset"][0] == pytest.approx(0.05, abs=1e-9)


def test_pedestal_adds_to_the_readback(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=1e12, PEDESTAL_V=-2e-3, INPUT_V=INPUT_V)
    assert values["read"][0] == pytest.approx(INPUT_V - 2e-3, abs=1e-7)


@pytest.mark.parametrize("level", [INPUT_V, -INPUT_V])
def test_droop_over_a_known_hold_moves_toward_zero(tmp_path, level):
    # 1 mV/us over the 10 us hold and the 1.2 ns of switch edges around it
    values = one_cell(tmp_path, LOOP_GAIN=1e12, DROOP_V_PER_S=1e3, HOLD_NS=10000.0,
                      OFFSET_V=0.05, INPUT_V=level)
    expected = level - math.copysign(1e3 * 10001.2e-9, level)
    assert values["read"][0] == pytest.approx(expected, abs=1e-7)


def test_loss_per_read_compounds(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=1e12, LOSS_PER_READ=0.01, READS=3, INPUT_V=INPUT_V)
    assert values["read"] == pytest.approx([INPUT_V, 0.99 * INPUT_V, 0.9801 * INPUT_V], abs=1e-7)


def test_read_gain_error_adds_to_the_loop_gain(tmp_path):
    values = one_cell(tmp_path, LOOP_GAIN=99.0, READ_GAIN_ERROR=-0.02, INPUT_V=INPUT_V)
    assert values["read"][0] == pytest.approx(0.99 * 0.98 * INPUT_V, abs=1e-7)


def test_bit_line_share_of_its_step(tmp_path):
    # the bit line follows the input, which sits at -INPUT_V when sin opens
    values = one_cell(tmp_path, LOOP_GAIN=1e12, BITLINE_SHARE=-0.01, READS=2, INPUT_V=INPUT_V)
    assert values["read"] == pytest.approx([INPUT_V * (1 - 0.02)] * 2, abs=1e-7)


def test_precharged_bit_line_starts_at_the_reset_level(tmp_path):
    # the sequencer precharges the bit line to the output's reset level, the
    # offset, before every join, so the share is a gain plus a constant
    parameters = {"LOOP_GAIN": 1e12, "BITLINE_SHARE": -0.01, "OFFSET_V": 0.02}
    written, readback = model.run_model(str(tmp_path), "share", parameters, 16)
    assert np.ptp(written) > 0.7
    assert readback == pytest.approx(written - 0.01 * (written - 0.02), abs=1e-6)


def test_settling_is_one_pole(tmp_path):
    # one time constant of 10 MHz after the join
    tau = 1e9 / (2 * math.pi * 10e6)
    values = one_cell(tmp_path, LOOP_GAIN=1e12, BANDWIDTH_HZ=10e6, SETTLE_NS=tau,
                      INPUT_V=INPUT_V)
    assert values["read"][0] == pytest.approx(INPUT_V * (1 - math.exp(-1)), rel=0.01)


def test_slew_limits_a_large_step(tmp_path):
    # 10 V/us for 15 ns reaches 0.15 V of the 0.3 V step
    values = one_cell(tmp_path, LOOP_GAIN=1e12, BANDWIDTH_HZ=1e9, SLEW_V_PER_S=1e7,
                      SETTLE_NS=15.0, INPUT_V=INPUT_V)
    assert values["read"][0] == pytest.approx(0.15, abs=1e-3)


# ----------------------------------------------------------------------------
# The model on the line, with the sequencer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ticks", [1, 4])
def test_ideal_line_returns_every_sample(tmp_path, ticks):
    written, readback = model.run_model(str(tmp_path), "ideal", {"LOOP_GAIN": 1e12,
                                                                 "TICKS": ticks}, 16)
    assert np.ptp(written) > 0.7
    assert readback == pytest.approx(written, abs=1e-6)


def test_line_gain_and_pedestal(tmp_path):
    parameters = {"LOOP_GAIN": 99.0, "PEDESTAL_V": 1e-3, "OFFSET_V": 0.02}
    written, readback = model.run_model(str(tmp_path), "gain", parameters, 16)
    assert readback == pytest.approx(0.99 * (written + 1e-3), abs=1e-6)


def test_coherent_noise_and_seed(tmp_path):
    coherent = {"LOOP_GAIN": 1e12, "NOISE_V": 1e-3, "BURSTS": 64, "COHERENT": 1,
                "TONE_HZ": model.SAMPLE_RATE_HZ * model.TONE_CYCLES / model.SAMPLES}
    written, readback = model.run_model(str(tmp_path), "noisy", coherent, model.SAMPLES)
    errors = readback - written
    # the written samples continue one tone across the 64 bursts
    power = np.abs(np.fft.rfft(written)) ** 2
    assert power[model.TONE_CYCLES] > 1e10 * (np.sum(power) - power[model.TONE_CYCLES])
    assert np.std(errors) == pytest.approx(1e-3, rel=0.1)
    expected = 20 * math.log10(0.4 / math.sqrt(2) / 1e-3)
    assert model.sndr_db(readback, model.TONE_CYCLES) == pytest.approx(expected, abs=1.0)
    again = model.run_model(str(tmp_path), "noisy_again", coherent, model.SAMPLES)[1]
    other = model.run_model(str(tmp_path), "noisy_other", dict(coherent, SEED=2),
                            model.SAMPLES)[1]
    assert np.array_equal(again, readback)
    assert not np.array_equal(other, readback)


# ----------------------------------------------------------------------------
# Failures of a model run
# ----------------------------------------------------------------------------

def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.build_model(str(tmp_path), "bad", CELL_TOP, CELL_SOURCES, {"LOOP_GAINS": 1e3})


@pytest.mark.parametrize("value", ["abc", float("nan"), float("inf"), None])
def test_garbled_parameter_fails(tmp_path, value):
    with pytest.raises(measure.MeasureError):
        model.build_model(str(tmp_path), "bad", CELL_TOP, CELL_SOURCES, {"LOOP_GAIN": value})


def test_fractional_integer_parameter_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.build_model(str(tmp_path), "bad", CELL_TOP, CELL_SOURCES, {"SEED": 1.5})


def test_run_without_output_file_fails(tmp_path):
    vvp = model.build_model(str(tmp_path), "plain", CELL_TOP, CELL_SOURCES, {})
    assert os.system(f"vvp -n {vvp} > /dev/null 2>&1") != 0


def test_missing_and_garbled_sample_files_fail():
    with pytest.raises(measure.MeasureError):
        model.read_samples(os.path.join(CASES, "no_such_samples.txt"), 16)
    with pytest.raises(measure.MeasureError):
        model.read_samples(os.path.join(CASES, "garbled_samples.txt"), 4)
    with pytest.raises(measure.MeasureError):
        model.read_samples(os.path.join(CASES, "short_samples.txt"), 16)
    written, readback = model.read_samples(os.path.join(CASES, "short_samples.txt"), 3)
    assert written[1] == pytest.approx(-0.25) and readback[2] == pytest.approx(0.1)


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

def coherent_tone(count=1024, cycles=113, amplitude=0.4):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * cycles * index / count + 0.3)


def test_sndr_of_a_known_harmonic():
    tone = coherent_tone()
    third = 0.4 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 3 * 113 * np.arange(1024) / 1024)
    assert model.sndr_db(tone + third + 0.05, 113) == pytest.approx(50.0, abs=0.01)


def test_sndr_of_known_noise():
    noise = np.random.default_rng(1).normal(0.0, 1e-3, 1024)
    expected = 20 * math.log10(0.4 / math.sqrt(2) / 1e-3)
    assert model.sndr_db(coherent_tone() + noise, 113) == pytest.approx(expected, abs=0.3)


def test_sndr_refuses_a_wrong_bin_or_length():
    with pytest.raises(measure.MeasureError):
        model.sndr_db(coherent_tone(cycles=101), 113)
    with pytest.raises(measure.MeasureError):
        model.sndr_db(coherent_tone()[:1000], 113)
    with pytest.raises(measure.MeasureError):
        model.sndr_db(coherent_tone(), 113)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def settling_edge(tau=3e-9, slew=None, step=0.375, start=10e-9, grid=0.05e-9):
    """Output held at 0 until start, then one pole toward step, its slope
    held to slew where given."""
    time = np.arange(0.0, start + 60e-9, grid)
    signal = np.zeros_like(time)
    level = 0.0
    for index in range(1, time.size):
        if time[index] > start:
            change = (step - level) * (1 - math.exp(-grid / tau))
            if slew is not None:
                change = max(-slew * grid, min(slew * grid, change))
            level += change
        signal[index] = level
    return time, signal, start, time[-1]


@pytest.mark.parametrize("tau", [2e-9, 5e-9])
def test_bandwidth_of_a_one_pole_step(tau):
    time, signal, start, stop = settling_edge(tau=tau)
    assert model.bandwidth_hz(time, signal, start, stop) == pytest.approx(
        1 / (2 * math.pi * tau), rel=0.02)
    inverted = model.bandwidth_hz(time, -signal, start, stop)
    assert inverted == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)


def test_slew_of_a_known_ramp():
    time, signal, start, stop = settling_edge(tau=2e-9, slew=20e6)
    assert model.slew_v_per_s(time, signal, start, stop) == pytest.approx(20e6, rel=0.02)
    assert model.slew_v_per_s(time, -signal, start, stop) == pytest.approx(20e6, rel=0.02)
    time, signal, start, stop = settling_edge(tau=2e-9, slew=40e6)
    assert model.slew_v_per_s(time, signal, start, stop) == pytest.approx(40e6, rel=0.02)


def test_flat_edge_fails():
    time, signal, start, stop = settling_edge(step=0.01)
    with pytest.raises(measure.MeasureError):
        model.bandwidth_hz(time, signal, start, stop)


def split_loop(loop, ratio):
    """Middlebrook's voltage and current ratios of a loop T split where the
    load is ratio times the source impedance."""
    frequency = np.logspace(3, 10, 281)
    response = loop(1j * frequency)
    voltage = response * (1 + ratio) + ratio
    current = response * (1 + 1 / ratio) + 1 / ratio
    return ({"frequency": frequency, "dm_re": voltage.real, "dm_im": voltage.imag},
            {"frequency": frequency, "dm_re": current.real, "dm_im": current.imag})


def test_loop_gain_of_a_known_middlebrook_pair():
    def loop(s):
        return 2000.0 / (1 + s / 1e4) / (1 + s / 1e8)
    voltage, current = split_loop(loop, 2.0)
    gain, frequency = model.loop_gain(voltage, current)
    assert gain == pytest.approx(2000.0, rel=0.01)
    assert frequency == pytest.approx(1e3)
    # the split's side does not matter, and half the gain is found as half
    assert model.loop_gain(current, voltage)[0] == pytest.approx(gain, rel=1e-6)
    voltage, current = split_loop(lambda s: loop(s) / 2, 0.5)
    assert model.loop_gain(voltage, current)[0] == pytest.approx(1000.0, rel=0.01)


def test_loop_gain_is_taken_above_the_leakage_corner():
    def loop(s):
        return 2000.0 * (s / 200.0) / (1 + s / 200.0) / (1 + s / 1e5) / (1 + s / 1e8)
    voltage, current = split_loop(loop, 2.0)
    gain, frequency = model.loop_gain(voltage, current)
    assert gain == pytest.approx(2000.0, rel=0.01)
    assert frequency > 1e3


def test_inverted_or_mismatched_loop_fails():
    voltage, current = split_loop(lambda s: -2000.0 / (1 + s / 1e4) / (1 + s / 1e8), 2.0)
    with pytest.raises(measure.MeasureError):
        model.loop_gain(voltage, current)
    voltage, current = split_loop(lambda s: 2000.0 / (1 + s / 1e4) / (1 + s / 1e8), 2.0)
    current = dict(current, frequency=current["frequency"] * 2)
    with pytest.raises(measure.MeasureError):
        model.loop_gain(voltage, current)


def test_read_terms_of_known_reads():
    inputs = np.array([0.0, 0.375, -0.375])
    bitline = np.array([-0.375, 0.0, 0.375])
    errors = 0.2e-3 - 0.002 * inputs - 0.003 * (inputs - bitline)
    terms = model.read_terms(inputs, errors, bitline)
    assert terms["pedestal_v"] == pytest.approx(0.2e-3, abs=1e-9)
    assert terms["read_gain_error"] == pytest.approx(-0.002, abs=1e-9)
    assert terms["bitline_share"] == pytest.approx(-0.003, abs=1e-9)
    # the same reads in another order give the same terms
    order = [2, 0, 1]
    again = model.read_terms(inputs[order], errors[order], bitline[order])
    assert again["bitline_share"] == pytest.approx(-0.003, abs=1e-9)


def test_precharged_reads_fold_the_share_into_the_gain():
    # every bit line at the reset level c: p + g v + b (v - c) is
    # (p - b c) + (g + b) v
    inputs = np.array([0.0, 0.375, -0.375])
    reset = np.full(3, -0.1e-3)
    errors = 0.2e-3 - 0.002 * inputs - 0.003 * (inputs - reset)
    terms = model.read_terms(inputs, errors, reset)
    assert terms["bitline_share"] == 0.0
    assert terms["read_gain_error"] == pytest.approx(-0.005, abs=1e-9)
    assert terms["pedestal_v"] == pytest.approx(0.2e-3 - 0.003 * 0.1e-3, abs=1e-10)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_collinear_reads_do_not_split_at_random(seed):
    # reset levels and errors that scatter by microvolts leave the split
    # where the fold puts it, in either order of the reads
    rng = np.random.default_rng(seed)
    inputs = np.array([0.0, 0.375, -0.375, 0.2])
    reset = -0.1e-3 + rng.normal(0.0, 20e-6, inputs.size)
    errors = 0.2e-3 - 0.002 * inputs - 0.003 * (inputs - reset) + rng.normal(0.0, 2e-6, inputs.size)
    for order in (np.arange(inputs.size), np.arange(inputs.size)[::-1]):
        terms = model.read_terms(inputs[order], errors[order], reset[order])
        assert terms["bitline_share"] == 0.0
        assert terms["read_gain_error"] == pytest.approx(-0.005, abs=2e-5)
        assert terms["pedestal_v"] == pytest.approx(0.2e-3, abs=5e-6)


def test_garbled_read_terms_fail():
    inputs = np.array([0.0, 0.375, -0.375])
    reset = np.zeros(3)
    with pytest.raises(measure.MeasureError):
        model.read_terms(inputs[:2], np.zeros(2), reset[:2])
    with pytest.raises(measure.MeasureError):
        model.read_terms(inputs, np.zeros(2), reset)
    with pytest.raises(measure.MeasureError):
        model.read_terms(inputs, np.array([0.0, float("nan"), 0.0]), reset)
    with pytest.raises(measure.MeasureError):
        model.read_terms(inputs, np.array(["0", "x", "0"]), reset)
    with pytest.raises(measure.MeasureError):
        model.read_terms(np.full(3, 0.375), np.zeros(3), reset)


def synthetic_cells(pedestal=0.2e-3, gain=-0.002, share=-0.003, offset=-0.1e-3,
                    tau=4e-9, tick=12.5e-9, grid=0.05e-9):
    """Three cells written at 0, +375 and -375 mV and read once each after
    a lead-in of three ticks, settling as one pole from the offset, which is
    also the precharged bit line's level."""
    levels = np.array([0.0, 0.375, -0.375])
    write_open = np.array([(8 * cell + 6) * tick + 100e-9 for cell in range(3)])
    burst = write_open[-1] + 6 * tick
    end = burst + 30 * tick
    time = np.arange(0.0, end, grid)
    vin = np.full_like(time, levels[0])
    vin[time > write_open[0] + 2 * tick] = levels[1]
    vin[time > write_open[1] + 2 * tick] = levels[2]
    fbgate = np.where(np.any([(time >= t) & (time < t + tick) for t in write_open], axis=0),
                      0.0, VDD)
    sin = np.full_like(time, VDD)
    valid = np.zeros_like(time)
    vout = np.full_like(time, offset)
    first = levels + pedestal + gain * levels + share * (levels - offset)
    sin[(time >= burst - 3 * tick) & (time < burst + 25 * tick)] = 0.0
    for cell in range(3):
        start = burst + 8 * cell * tick
        inside = (time >= start) & (time < start + 5 * tick)
        fbgate[inside] = 0.0
        valid[(time >= start + 4 * tick) & (time < start + 5 * tick)] = VDD
        settled = offset + (first[cell] - offset) * (1 - np.exp(-(time - start) / tau))
        after = (time >= start + 5 * tick) & (time < start + 5 * tick + grid)
        vout[inside | after] = settled[inside | after]
    return {"time": time, "vinp": 0.45 + vin / 2, "vinn": 0.45 - vin / 2,
            "voutp": 0.45 + vout / 2, "voutn": 0.45 - vout / 2,
            "fbgate": fbgate, "sin": sin, "valid": valid}


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_pedestal_deck_recovers_known_terms(tmp_path):
    path = os.path.join(str(tmp_path), "cells.txt")
    write_table(path, synthetic_cells())
    figures = model.pedestal_deck(path, VDD)
    assert figures["pedestal_v"] == pytest.approx(0.2e-3 - 0.003 * 0.1e-3, abs=2e-8)
    assert figures["read_gain_error"] == pytest.approx(-0.005, abs=1e-6)
    assert figures["bitline_share"] == 0.0
    assert figures["offset_v"] == pytest.approx(-0.1e-3, abs=1e-6)
    assert figures["bandwidth_hz"] == pytest.approx(1 / (2 * math.pi * 4e-9), rel=0.02)


def test_pedestal_deck_with_a_read_missing_fails(tmp_path):
    table = synthetic_cells()
    table["valid"][table["time"] > table["time"][-1] - 12 * 12.5e-9] = 0.0
    path = os.path.join(str(tmp_path), "cells.txt")
    write_table(path, table)
    with pytest.raises(measure.MeasureError):
        model.pedestal_deck(path, VDD)
    with pytest.raises(measure.MeasureError):
        model.pedestal_deck(os.path.join(CASES, "garbled_wrdata.txt"), VDD)


def synthetic_droop(rate=1e3, cut=False, tick=12.5e-9, grid=0.5e-9):
    """Cells 0 and 1 written at +0.4 V, cell 0 read at once, then cells 0
    and 1 read after a hold, the held value of cell 1 moving toward zero at
    rate. With cut, cell 1 is also joined after the first read and released
    by reset before valid."""
    time = np.arange(0.0, 3.2e-6, grid)
    writes = np.array([0.1e-6, 0.2e-6])
    starts = np.array([0.5e-6, 2.5e-6, 2.5e-6 + 8 * tick])
    vin = np.full_like(time, 0.4)
    vout = np.zeros_like(time)
    fbgate = np.full_like(time, VDD)
    sin = np.full_like(time, VDD)
    valid = np.zeros_like(time)
    for instant in writes:
        fbgate[(time >= instant) & (time < instant + tick)] = 0.0
    sin[(time >= starts[0] - 3 * tick) & (time < starts[0] + 18 * tick)] = 0.0
    sin[(time >= starts[1] - 3 * tick) & (time < starts[2] + 9 * tick)] = 0.0
    extra_hold = (starts[2] - writes[1]) - (starts[0] - writes[0])
    values = [0.399, 0.3985, 0.399 - rate * extra_hold]
    for start, value in zip(starts, values):
        inside = (time >= start) & (time < start + 5 * tick)
        fbgate[inside] = 0.0
        vout[(time >= start) & (time < start + 6 * tick)] = value
        valid[(time >= start + 4 * tick) & (time < start + 5 * tick)] = VDD
    if cut:
        fbgate[(time >= starts[0] + 8 * tick) & (time < starts[0] + 10 * tick)] = 0.0
    return {"time": time, "vinp": 0.45 + vin / 2, "vinn": 0.45 - vin / 2,
            "voutp": 0.45 + vout / 2, "voutn": 0.45 - vout / 2,
            "fbgate": fbgate, "sin": sin, "valid": valid}


def test_droop_deck_of_a_known_rate(tmp_path):
    path = os.path.join(str(tmp_path), "droop.txt")
    write_table(path, synthetic_droop(rate=1e3))
    assert model.droop_deck(path, VDD) == pytest.approx(1e3, rel=1e-3)
    write_table(path, synthetic_droop(rate=-2e3))
    assert model.droop_deck(path, VDD) == pytest.approx(-2e3, rel=1e-3)


def test_droop_deck_with_a_cut_read_fails(tmp_path):
    path = os.path.join(str(tmp_path), "droop.txt")
    write_table(path, synthetic_droop(cut=True))
    with pytest.raises(measure.MeasureError, match="joined"):
        model.droop_deck(path, VDD)


def test_droop_rate_sign_and_size():
    # +0.4 V losing 2 mV over 20 us, and -0.4 V gaining 2 mV
    assert model.droop_v_per_s(0.4, -2e-3, 20e-6) == pytest.approx(100.0)
    assert model.droop_v_per_s(-0.4, 2e-3, 20e-6) == pytest.approx(100.0)
    assert model.droop_v_per_s(0.4, 2e-3, 20e-6) == pytest.approx(-100.0)
    with pytest.raises(measure.MeasureError):
        model.droop_v_per_s(0.4, 1e-3, 0.0)


def test_bench_needs_its_environment(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert model.main(["model.py"]) == 2
    assert model.main(["model.py", "loop"]) == 2
    assert model.main(["model.py", "extra"]) == 2
    assert model.main(["model.py", "loop", "extra"]) == 2


def test_loop_bench_gives_t_in_decibels(tmp_path, monkeypatch):
    voltage, current = split_loop(lambda s: 1000.0 / (1 + s / 1e4) / (1 + s / 1e8), 2.0)

    def deck(name, folder, header, netlist):
        assert name == "benches/model_loop.spice"
        write_table(os.path.join(folder, "loop_read_v.txt"), voltage)
        write_table(os.path.join(folder, "loop_read_i.txt"), current)

    monkeypatch.setattr(model.run_decks, "run_deck", deck)
    assert model.loop_bench(str(tmp_path), "header", "netlist")["loop_gain_db"] == pytest.approx(60.0, abs=0.1)


def test_loop_bench_fails_without_its_deck_output(tmp_path, monkeypatch):
    # a deck that writes nothing must not leave an earlier run's files in use
    voltage, current = split_loop(lambda s: 1000.0 / (1 + s / 1e4) / (1 + s / 1e8), 2.0)
    write_table(tmp_path / "loop_read_v.txt", voltage)
    write_table(tmp_path / "loop_read_i.txt", current)
    monkeypatch.setattr(model.run_decks, "run_deck", lambda *arguments: None)
    with pytest.raises(measure.MeasureError):
        model.loop_bench(str(tmp_path), "header", "netlist")
