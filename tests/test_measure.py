# ----------------------------------------------------------------------------
# test_measure.py   known-answer tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

sys.path.insert(0, os.path.join(HERE, "cases"))

import random_levels  # noqa: E402

VDD = 1.2
CASES = os.path.join(HERE, "cases")


# ----------------------------------------------------------------------------
# Synthetic store
# ----------------------------------------------------------------------------

def synthetic_line(offsets_mv, tick=12.5e-9, tone=1.1035e6):
    """A write burst then a read burst on a 0.1 ns grid. fbgate falls at
    tick 6 of each write slot and tick 0 of each read slot; valid is high
    during tick 4 of each read slot. The output during valid holds the
    input at the write instant plus the given offset."""
    cells = len(offsets_mv)
    step = 0.1e-9
    read_start = (8 * cells + 1) * tick
    end = read_start + 8 * cells * tick + 2 * tick
    time = np.arange(0.0, end, step)
    vin = 0.375 * np.sin(2 * np.pi * tone * time)
    fbgate = np.full_like(time, VDD)
    sin = np.where(time < read_start - tick, VDD, 0.0)
    valid = np.zeros_like(time)
    vout = np.zeros_like(time)
    for cell in range(cells):
        write_open = (8 * cell + 6) * tick
        fbgate[(time >= write_open) & (time < write_open + tick)] = 0.0
        slot = read_start + 8 * cell * tick
        fbgate[(time >= slot) & (time < slot + 5 * tick)] = 0.0
        # the sampled edge crosses mid-step, half a grid step early
        held = 0.375 * np.sin(2 * np.pi * tone * (write_open - step / 2)) + 1e-3 * offsets_mv[cell]
        valid[(time >= slot + 4 * tick) & (time < slot + 5 * tick)] = VDD
        vout[(time >= slot) & (time < slot + 5 * tick + step)] = held
    return {
        "time": time,
        "vinp": 0.45 + vin / 2,
        "vinn": 0.45 - vin / 2,
        "voutp": 0.45 + vout / 2,
        "voutn": 0.45 - vout / 2,
        "fbgate": fbgate,
        "sin": sin,
        "valid": valid,
        "busy": np.where((time > 10e-9) & (time < end - tick), VDD, 0.0),
        "supply": np.full_like(time, 0.5e-3),
    }


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def test_crossings_known_times():
    time = np.linspace(0, 10, 101)
    ramp = np.where(time < 5, time, 10 - time)
    assert measure.crossings(time, ramp, 2.0, rising=True) == pytest.approx([2.0])
    assert measure.crossings(time, ramp, 2.0, rising=False) == pytest.approx([8.0])


def test_value_outside_time_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# ----------------------------------------------------------------------------
# Read-back error
# ----------------------------------------------------------------------------

def test_readback_errors_recover_offsets_with_sign():
    offsets = [1.0 * (cell - 7.5) for cell in range(16)]
    errors = measure.readback_errors_mv(synthetic_line(offsets), VDD)
    assert errors == pytest.approx(offsets, abs=0.05)


def test_readback_uses_fb_edge_of_write_not_of_read():
    # a read slot's fb edge has sin open, so it must not count as a write
    table = synthetic_line([0.0] * 16)
    writes, reads = measure.sample_instants(table, VDD, 16)
    assert writes[0] == pytest.approx(6 * 12.5e-9, abs=0.2e-9)
    assert reads[0] == pytest.approx((8 * 16 + 1) * 12.5e-9 + 5 * 12.5e-9, abs=0.2e-9)


def test_missing_read_fails():
    table = synthetic_line([0.0] * 16)
    table["valid"][table["time"] > table["time"][-1] - 12 * 12.5e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.readback_errors_mv(table, VDD)


def test_rms_error_known_answer():
    assert measure.rms_error_pct([3.2] * 16, 0.0) == pytest.approx(0.4)
    assert measure.rms_error_pct([3.2, -3.2], 2.4) == pytest.approx(0.5)
    assert measure.rms_error_pct([6.4] * 4, 0.0) == pytest.approx(0.8)


def test_rms_error_needs_noise():
    with pytest.raises(measure.MeasureError):
        measure.rms_error_pct([1.0], float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.rms_error_pct([1.0], -1.0)


def test_worst_error_either_order():
    assert measure.worst_error_mv([1.0, -5.0, 3.0]) == 5.0
    assert measure.worst_error_mv([3.0, -5.0, 1.0]) == 5.0
    assert measure.worst_error_mv([-2.0, 4.0]) == 4.0
    assert measure.worst_error_mv([4.0, -2.0]) == 4.0


def test_noise_adds_in_quadrature():
    values = {"noise_write_v": 3e-4, "noise_read_v": 4e-4}
    assert measure.noise_mv(values) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.noise_mv({"noise_write_v": 3e-4})


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole_loop(gain, pole1, pole2):
    frequency = np.logspace(2, 10, 801)
    response = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.angle(response)), response


def test_phase_margin_two_poles():
    frequency, gain_db, phase_deg, response = two_pole_loop(2000.0, 1e5, 1e8)
    margin, crossing = measure.phase_margin_deg(frequency, gain_db, phase_deg)
    # exact crossing of the analytic loop
    fine = np.logspace(7, 9, 200001)
    magnitude = 2000.0 / np.abs((1 + 1j * fine / 1e5) * (1 + 1j * fine / 1e8))
    exact_f = fine[np.argmin(np.abs(magnitude - 1))]
    exact = 180 - math.degrees(math.atan(exact_f / 1e5) + math.atan(exact_f / 1e8))
    assert margin == pytest.approx(exact, abs=0.5)
    assert crossing == pytest.approx(exact_f, rel=0.02)


def test_phase_margin_rejects_inverted_loop():
    frequency, gain_db, phase_deg, _ = two_pole_loop(2000.0, 1e5, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, gain_db, phase_deg + 180.0)


def test_phase_margin_with_a_leakage_zero_at_the_bottom():
    # a zero at 1 kHz and a pole at 2 kHz lift the phase at the lowest
    # frequency to about +17 degrees, and the loop is still positive
    def loop(frequency):
        return 2000.0 * (1 + 1j * frequency / 1e3) / (
            (1 + 1j * frequency / 2e3) * (1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))

    frequency = np.logspace(2, 10, 801)
    response = loop(frequency)
    gain_db = 20 * np.log10(np.abs(response))
    margin, crossing = measure.phase_margin_deg(frequency, gain_db, np.degrees(np.angle(response)))
    fine = np.logspace(7, 9, 200001)
    exact_f = fine[np.argmin(np.abs(np.abs(loop(fine)) - 1))]
    assert crossing == pytest.approx(exact_f, rel=0.02)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop(exact_f))), abs=0.5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, gain_db, np.degrees(np.angle(-response)))


def test_phase_margin_needs_crossing():
    frequency = np.logspace(2, 4, 11)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(frequency, np.full(11, 20.0), np.zeros(11))


# ----------------------------------------------------------------------------
# Files and the command
# ----------------------------------------------------------------------------

def test_garbled_files_fail():
    for name in ("garbled_wrdata.txt", "short_row_wrdata.txt"):
        with pytest.raises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, name))
    with pytest.raises(measure.MeasureError):
        measure.read_values(os.path.join(CASES, "garbled_values.txt"))
    with pytest.raises(measure.MeasureError):
        measure.read_table(os.path.join(CASES, "no_such_file.txt"))


def test_line_bench_end_to_end(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "line.txt", synthetic_line([3.2] * 16))
    (tmp_path / "values.txt").write_text("noise_write_v 0\nnoise_read_v 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "line"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(0.4, abs=0.01)


def test_command_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert measure.main(["measure.py", "line"]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert measure.main(["measure.py", "line"]) == 2
    assert measure.main(["measure.py", "nonsense"]) == 2


def test_droop_known_answer_either_sign(tmp_path):
    for held_offset, expected in ((-2.0, 2.5), (3.0, 2.5)):
        table = synthetic_droop(0.5, held_offset)
        write_table(tmp_path / "line.txt", table)
        assert measure.bench_droop(str(tmp_path), VDD)["droop_mv"] == pytest.approx(expected, abs=0.05)


def synthetic_droop(first_offset_mv, held_offset_mv, tick=12.5e-9):
    """Two writes of a DC level, one read of cell 0, a hold, then reads of
    cells 0 and 1."""
    step = 0.1e-9
    time = np.arange(0.0, 60 * tick, step)
    level = 0.3
    fbgate = np.full_like(time, VDD)
    sin = np.where(time < 17 * tick, VDD, 0.0)
    valid = np.zeros_like(time)
    vout = np.zeros_like(time)
    for cell in range(2):
        start = (8 * cell + 6) * tick
        fbgate[(time >= start) & (time < start + tick)] = 0.0
    reads = ((18 * tick, first_offset_mv), (36 * tick, first_offset_mv), (44 * tick, held_offset_mv))
    for slot, offset in reads:
        fbgate[(time >= slot) & (time < slot + 5 * tick)] = 0.0
        valid[(time >= slot + 4 * tick) & (time < slot + 5 * tick)] = VDD
        vout[(time >= slot) & (time < slot + 5 * tick + step)] = level + 1e-3 * offset
    vin = np.full_like(time, level)
    return {"time": time, "vinp": 0.45 + vin / 2, "vinn": 0.45 - vin / 2,
            "voutp": 0.45 + vout / 2, "voutn": 0.45 - vout / 2,
            "fbgate": fbgate, "sin": sin, "valid": valid}


def test_power_counts_only_the_busy_interval():
    table = synthetic_line([0.0] * 16)
    assert measure.average_power_mw(table, VDD) == pytest.approx(0.6, rel=1e-3)
    busy = table["busy"] > VDD / 2
    table["supply"] = np.where(busy, 1e-3, 50e-3)
    assert measure.average_power_mw(table, VDD) == pytest.approx(1.2, rel=0.01)
    table["busy"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw(table, VDD)


def write_loop_files(folder, gain, sum_cm, second_pole=None):
    """Injection tables of a two-pole loop split at ratio 2, and the value
    file, for the write, read and reset configurations. second_pole gives a
    configuration its own second pole, 100 MHz where it is not given."""
    ratio = 2.0
    for phase in ("write", "read", "reset"):
        pole2 = (second_pole or {}).get(phase, 1e8)
        frequency, _, _, loop = two_pole_loop(gain, 1e5, pole2)
        voltage = loop * (1 + ratio) + ratio
        current = loop * (1 + 1 / ratio) + 1 / ratio
        for kind, ratio_data in (("v", voltage), ("i", current)):
            write_table(folder / f"loop_{phase}_{kind}.txt", {
                "frequency": frequency,
                "dm_re": ratio_data.real, "dm_im": ratio_data.imag,
                "cm_re": ratio_data.real, "cm_im": ratio_data.imag})
        (folder / f"loop_{phase}_values.txt").write_text(
            f"sum_cm_{phase}_v {sum_cm[phase]}\nsum_drop_{phase}_v 0.0002\n")


SUM_CM = {"write": 0.45, "read": 0.43, "reset": 0.44}


def test_loop_bench_known_answer(tmp_path):
    write_loop_files(tmp_path, 2000.0, SUM_CM)
    figures = measure.bench_loop(str(tmp_path), VDD)
    assert figures["dm_read_gain_db"] == pytest.approx(66.02, abs=0.05)
    assert figures["dm_reset_gain_db"] == pytest.approx(66.02, abs=0.05)
    assert figures["dm_read_gain_1khz_db"] == pytest.approx(66.02, abs=0.05)
    assert figures["sum_cm_write_v"] == pytest.approx(0.45)
    assert figures["sum_cm_read_v"] == pytest.approx(0.43)
    assert figures["sum_cm_reset_v"] == pytest.approx(0.44)


@pytest.mark.parametrize("phase", ["write", "read", "reset"])
def test_loop_bench_takes_the_worst_configuration(tmp_path, phase):
    # a second pole at 30 MHz in one configuration only lowers its margin,
    # and the worst must follow it whichever configuration it is
    write_loop_files(tmp_path, 2000.0, SUM_CM, {phase: 3e7})
    figures = measure.bench_loop(str(tmp_path), VDD)
    others = [figures[f"dm_{other}_pm_deg"] for other in ("write", "read", "reset") if other != phase]
    assert figures[f"dm_{phase}_pm_deg"] < min(others) - 10
    assert figures["dm_pm_deg"] == pytest.approx(figures[f"dm_{phase}_pm_deg"])
    assert figures["cm_pm_deg"] == pytest.approx(figures[f"cm_{phase}_pm_deg"])


@pytest.mark.parametrize("text", [
    None,
    "sum_cm_read_v nan\nsum_drop_read_v 0.0002\n",
    "sum_cm_write_v 0.45\nsum_drop_write_v 0.0002\n",
    "sum_cm_read_v 0.40\nsum_drop_read_v 0.048\n",
    "sum_cm_read_v 0.40\nsum_drop_read_v -0.048\n",
    "sum_cm_read_v 0.40\n",
])
def test_loop_bench_rejects_a_missing_or_wrong_read_point(tmp_path, text):
    # a missing file or value, a value of the other configuration, and
    # summing nodes 48 mV off the reset level in either direction
    write_loop_files(tmp_path, 2000.0, SUM_CM)
    path = tmp_path / "loop_read_values.txt"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path), VDD)


def test_loop_bench_needs_the_reset_configuration(tmp_path):
    write_loop_files(tmp_path, 2000.0, SUM_CM)
    (tmp_path / "loop_reset_v.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(str(tmp_path), VDD)


def leaky_loop(gain, leak_zero, pole1):
    """A read loop whose summing-node leakage shunts it below leak_zero:
    T = T0 (j f / fz) / (1 + j f / fz) / (1 + j f / p1) / (1 + j f / 100 MHz)."""
    frequency = np.logspace(3, 10, 281)
    s = 1j * frequency
    loop = gain * (s / leak_zero) / (1 + s / leak_zero) / (1 + s / pole1) / (1 + s / 1e8)
    return frequency, 20 * np.log10(np.abs(loop))


def test_plateau_of_a_loop_without_leakage_is_its_low_frequency_gain():
    frequency, gain_db, _, _ = two_pole_loop(2000.0, 1e5, 1e8)
    plateau, at = measure.loop_gain_plateau(frequency, gain_db)
    assert plateau == pytest.approx(66.02, abs=0.05)
    assert at == pytest.approx(frequency[0])


def test_plateau_lies_above_the_leakage_corner():
    # T0 of 2000 with leakage below 200 Hz and the OTA pole at 100 kHz:
    # 1 kHz reads 0.17 dB low, the plateau within 0.05 dB of T0, and a
    # gain of half or twice T0 is 6 dB away
    frequency, gain_db = leaky_loop(2000.0, 200.0, 1e5)
    plateau, at = measure.loop_gain_plateau(frequency, gain_db)
    assert plateau == pytest.approx(20 * np.log10(2000.0), abs=0.05)
    assert 2e3 < at < 2e4
    assert gain_db[0] < plateau - 0.1


def test_plateau_is_a_lower_bound_where_leakage_and_pole_meet():
    frequency, gain_db = leaky_loop(2000.0, 1e3, 5e3)
    plateau, _ = measure.loop_gain_plateau(frequency, gain_db)
    assert gain_db[0] < plateau < 20 * np.log10(2000.0)


def test_plateau_rejects_a_loop_that_never_crosses_or_starts_low():
    frequency, gain_db, _, _ = two_pole_loop(2000.0, 1e5, 1e8)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_plateau(frequency[:20], gain_db[:20])
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_plateau(frequency, gain_db - 80.0)
    with pytest.raises(measure.MeasureError):
        measure.loop_gain_plateau(frequency[::-1], gain_db[::-1])


def test_middlebrook_recovers_a_known_loop():
    # a loop T split at a point with source and load impedances Zs and Zl:
    # Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs
    loop = np.array([100.0, 3.0 - 4.0j, -0.5j])
    for ratio in (0.2, 5.0):
        voltage = loop * (1 + ratio) + ratio
        current = loop * (1 + 1 / ratio) + 1 / ratio
        assert measure.middlebrook(voltage, current) == pytest.approx(loop)


# ----------------------------------------------------------------------------
# Straight-line fit, pedestal levels and repeated reads
# ----------------------------------------------------------------------------

def test_error_fit_without_history_known_gain_and_offset_either_sign():
    vin = np.linspace(-0.375, 0.375, 16)
    fit = measure.error_fit(vin, 0.995 * vin + 2e-3)
    assert fit["gain_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert fit["offset_mv"] == pytest.approx(2.0, abs=1e-9)
    assert fit["history_pct"] is None
    fit = measure.error_fit(vin, 1.005 * vin - 1e-3)
    assert fit["gain_pct"] == pytest.approx(0.5, abs=1e-9)
    assert fit["offset_mv"] == pytest.approx(-1.0, abs=1e-9)


def test_error_fit_needs_a_span():
    with pytest.raises(measure.MeasureError):
        measure.error_fit([0.1] * 10, [0.1] * 10)
    with pytest.raises(measure.MeasureError):
        measure.error_fit([-0.3, 0.3], [-0.3, 0.3])


def random_reads(gain, history, offset, residue=0.0, seed=5):
    """Sixteen levels and their reads with the given terms, in volts."""
    generator = np.random.default_rng(seed)
    values = generator.uniform(-0.4, 0.4, 16)
    previous = np.roll(values, 1)
    wobble = residue * np.where(np.arange(16) % 2, 1.0, -1.0)
    reads = values + gain * values + history * previous + offset + wobble
    return values, reads, previous


def test_error_fit_known_terms_either_sign():
    values, reads, previous = random_reads(-0.006, 0.0003, 0.4e-3)
    fit = measure.error_fit(values, reads, previous)
    assert fit["gain_pct"] == pytest.approx(-0.6, abs=1e-9)
    assert fit["history_pct"] == pytest.approx(0.03, abs=1e-9)
    assert fit["offset_mv"] == pytest.approx(0.4, abs=1e-9)
    assert fit["residue_mv"] == pytest.approx(0.0, abs=1e-9)
    values, reads, previous = random_reads(0.003, -0.0012, -0.2e-3)
    fit = measure.error_fit(values, reads, previous)
    assert fit["gain_pct"] == pytest.approx(0.3, abs=1e-9)
    assert fit["history_pct"] == pytest.approx(-0.12, abs=1e-9)
    assert fit["offset_mv"] == pytest.approx(-0.2, abs=1e-9)


def test_error_fit_residue_is_what_the_terms_leave():
    values, reads, previous = random_reads(-0.006, 0.0, 0.0, residue=0.2e-3)
    fit = measure.error_fit(values, reads, previous)
    assert 0.1 < fit["residue_mv"] <= 0.2
    assert fit["gain_pct"] == pytest.approx(-0.6, abs=0.02)


def test_error_fit_refuses_collinear_regressors():
    # after precharge the bit line's step is the value less a constant
    values, reads, _ = random_reads(-0.006, 0.0, 0.0)
    step = values - 0.45e-3 + 1e-6 * np.cos(np.arange(16))
    with pytest.raises(measure.MeasureError):
        measure.error_fit(values, reads, step)
    with pytest.raises(measure.MeasureError):
        measure.error_fit(values, reads, -values + 0.02 * (np.arange(16) % 2))


def test_error_fit_refuses_garbled_inputs():
    values, reads, previous = random_reads(-0.006, 0.0, 0.0)
    for broken in (np.append(reads, 0.1), np.where(np.arange(16) == 3, np.nan, reads)):
        with pytest.raises(measure.MeasureError):
            measure.error_fit(values, broken, previous)
    with pytest.raises(measure.MeasureError):
        measure.error_fit(values, reads, previous[:-1])
    with pytest.raises(measure.MeasureError):
        measure.error_fit(values[:5], reads[:5], previous[:5])


def test_largest_keeps_the_sign_either_order():
    assert measure.largest([0.02, -0.05]) == -0.05
    assert measure.largest([-0.05, 0.02]) == -0.05
    assert measure.largest([0.04, -0.01]) == 0.04
    assert measure.largest([-0.01, 0.04]) == 0.04
    with pytest.raises(measure.MeasureError):
        measure.largest([])


def test_read_change_known_answer_and_sign():
    values = np.array([0.3, -0.2, 0.25, -0.35, 0.05])
    first = values.copy()
    second = values * np.array([0.999, 0.9995, 1.0, 1.0, 0.9])
    # the 50 mV cell is left out, the 300 mV cell shrinks by 0.1 %
    assert measure.read_change_pct(values, first, second) == pytest.approx(-0.1)
    second = values * np.array([1.0, 1.002, 1.0, 0.999, 1.0])
    assert measure.read_change_pct(values, first, second) == pytest.approx(0.2)


def test_read_change_needs_large_cells_and_equal_reads():
    values = np.array([0.3, 0.05, -0.02, 0.01, -0.2])
    with pytest.raises(measure.MeasureError):
        measure.read_change_pct(values, values, values)
    with pytest.raises(measure.MeasureError):
        measure.read_change_pct(values, values, values[:-1])


def test_pedestal_levels_keep_their_cells(tmp_path):
    write_table(tmp_path / "line.txt", synthetic_line([0.5, -1.0, 2.0]))
    figures = measure.bench_pedestal(str(tmp_path), VDD)
    assert figures["pedestal_mv"] == pytest.approx(0.5, abs=0.05)
    assert figures["pedestal_high_mv"] == pytest.approx(-1.0, abs=0.05)
    assert figures["pedestal_low_mv"] == pytest.approx(2.0, abs=0.05)


def test_loss_per_read_known_answer_and_sign():
    assert measure.loss_per_read_pct(0.375, [0.3735, 0.3720, 0.3705]) == pytest.approx(0.4)
    assert measure.loss_per_read_pct(-0.375, [-0.3735, -0.3720, -0.3705]) == pytest.approx(0.4)
    assert measure.loss_per_read_pct(0.375, [0.3720, 0.3735]) == pytest.approx(-0.4)


def test_loss_per_read_worst_either_order():
    reads = [0.375, 0.375 - 0.000375, 0.375 + 0.000750]
    assert measure.loss_per_read_pct(0.375, reads) == pytest.approx(-0.3)
    reads = [0.375, 0.375 + 0.001125, 0.375 + 0.000750]
    assert measure.loss_per_read_pct(0.375, reads) == pytest.approx(-0.3)


def test_loss_per_read_needs_reads_and_a_value():
    with pytest.raises(measure.MeasureError):
        measure.loss_per_read_pct(0.375, [0.375])
    with pytest.raises(measure.MeasureError):
        measure.loss_per_read_pct(0.01, [0.01, 0.009])


def synthetic_reread(read_levels, level=0.375, tick=12.5e-9):
    """One write of a DC level, then one read slot for each entry of
    read_levels, which gives the output held during that read."""
    step = 0.1e-9
    time = np.arange(0.0, (12 + 13 * len(read_levels)) * tick, step)
    fbgate = np.full_like(time, VDD)
    fbgate[(time >= 6 * tick) & (time < 7 * tick)] = 0.0
    sin = np.where(time < 9 * tick, VDD, 0.0)
    valid = np.zeros_like(time)
    vout = np.zeros_like(time)
    for index, output in enumerate(read_levels):
        slot = (12 + 13 * index) * tick
        fbgate[(time >= slot) & (time < slot + 5 * tick)] = 0.0
        valid[(time >= slot + 4 * tick) & (time < slot + 5 * tick)] = VDD
        vout[(time >= slot) & (time < slot + 5 * tick + step)] = output
    vin = np.full_like(time, level)
    return {"time": time, "vinp": 0.45 + vin / 2, "vinn": 0.45 - vin / 2,
            "voutp": 0.45 + vout / 2, "voutn": 0.45 - vout / 2,
            "fbgate": fbgate, "sin": sin, "valid": valid}


def test_reread_bench_from_the_waveforms(tmp_path):
    write_table(tmp_path / "line.txt", synthetic_reread([0.3735, 0.3720, 0.3705]))
    figures = measure.bench_reread(str(tmp_path), VDD)
    assert figures["loss_per_read_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["first_read_error_mv"] == pytest.approx(-1.5, abs=1e-3)


def test_reread_bench_needs_three_reads(tmp_path):
    write_table(tmp_path / "line.txt", synthetic_reread([0.3735, 0.3720]))
    with pytest.raises(measure.MeasureError):
        measure.bench_reread(str(tmp_path), VDD)


# ----------------------------------------------------------------------------
# DC pattern read twice
# ----------------------------------------------------------------------------

LEVELS = random_levels.levels()

# Half of each level of the DC pattern alone, extremes alternating
DC_PATTERN = 2 * np.array([0.1875, -0.1875, 0.1625, -0.1625, 0.1375, -0.1375, 0.1125, -0.1125,
                           0.0875, -0.0875, 0.0625, -0.0625, 0.0375, -0.0375, 0.0125, -0.0125])


def synthetic_levels(values, first, second, tick=12.5e-9):
    """A write burst of DC levels, then two read bursts of lead-in, sixteen
    slots and tail, one idle tick apart, as the sequencer runs them. The
    output during each read slot holds the given read-back."""
    cells = len(values)
    step = 0.1e-9
    read_starts = [(8 * cells + 1 + 3) * tick, (8 * cells + 1 + 3 + 8 * cells + 1 + 1 + 3) * tick]
    end = read_starts[1] + (8 * cells + 3) * tick
    time = np.arange(0.0, end, step)
    fbgate = np.full_like(time, VDD)
    sin = np.where(time < 8 * cells * tick, VDD, 0.0)
    valid = np.zeros_like(time)
    vin = np.full_like(time, values[-1])
    vout = np.zeros_like(time)
    for cell in range(cells):
        write_open = (8 * cell + 6) * tick
        fbgate[(time >= write_open) & (time < write_open + tick)] = 0.0
        vin[time >= (8 * cell - 1) * tick] = values[cell]
        for start, reads in zip(read_starts, (first, second)):
            slot = start + 8 * cell * tick
            fbgate[(time >= slot) & (time < slot + 5 * tick)] = 0.0
            valid[(time >= slot + 4 * tick) & (time < slot + 5 * tick)] = VDD
            vout[(time >= slot) & (time < slot + 5 * tick + step)] = reads[cell]
    return {"time": time, "vinp": 0.45 + vin / 2, "vinn": 0.45 - vin / 2,
            "voutp": 0.45 + vout / 2, "voutn": 0.45 - vout / 2,
            "fbgate": fbgate, "sin": sin, "valid": valid}


def chained_reads(values, terms, previous=None):
    """One read burst whose every read is the written value plus a gain
    term, a share of the read before it and an offset, in volts. The first
    read of the line has no read before it."""
    gain, history, offset = terms
    reads = np.empty(len(values))
    for cell, value in enumerate(values):
        before = reads[cell - 1] if cell else previous
        reads[cell] = value + gain * value + offset + (history * before if before is not None else 0.0)
    return reads


def pattern_figures(tmp_path, values, first, second):
    write_table(tmp_path / "line.txt", synthetic_levels(values, first, second))
    return measure.bench_pattern(str(tmp_path), VDD)


def test_pattern_bench_straight_line_known_answer_either_sign(tmp_path):
    # 0.5 % of the -399.8 mV cell plus 0.3 mV is the worst cell
    first = LEVELS - 0.005 * LEVELS + 0.3e-3
    figures = pattern_figures(tmp_path, LEVELS, first, first)
    assert figures["gain_error_pct"] == pytest.approx(-0.5, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["residue_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["max_error_mv"] == pytest.approx(2.299, abs=1e-4)
    assert figures["error_worst_mv"] == pytest.approx(2.299, abs=1e-4)
    first = LEVELS + 0.0025 * LEVELS - 0.6e-3
    figures = pattern_figures(tmp_path, LEVELS, first, first)
    assert figures["gain_error_pct"] == pytest.approx(0.25, abs=1e-4)
    assert figures["offset_mv"] == pytest.approx(-0.6, abs=1e-4)
    assert figures["max_error_mv"] == pytest.approx(1.5995, abs=1e-4)


def test_pattern_bench_error_is_the_first_reads_rms(tmp_path):
    # 0.8 mV on every cell is 0.1 % of the 800 mV full scale, and a
    # second read twice as far off must not count
    first = LEVELS + np.where(np.arange(16) % 2, 0.8e-3, -0.8e-3)
    second = LEVELS + np.where(np.arange(16) % 2, -1.6e-3, 1.6e-3)
    figures = pattern_figures(tmp_path, LEVELS, first, second)
    assert figures["error_pct"] == pytest.approx(0.1, abs=1e-5)
    assert figures["max_error_mv"] == pytest.approx(0.8, abs=1e-4)


def test_pattern_bench_fit_terms_of_both_reads(tmp_path):
    first = chained_reads(LEVELS, (-0.004, 0.0003, 0.2e-3))
    second = chained_reads(LEVELS, (-0.007, -0.0001, 0.5e-3), previous=first[-1])
    figures = pattern_figures(tmp_path, LEVELS, first, second)
    assert figures["first_gain_pct"] == pytest.approx(-0.4, abs=1e-4)
    assert figures["first_history_pct"] == pytest.approx(0.03, abs=1e-4)
    assert figures["first_offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert figures["first_residue_mv"] == pytest.approx(0.0, abs=1e-4)
    assert figures["second_gain_pct"] == pytest.approx(-0.7, abs=1e-4)
    assert figures["second_history_pct"] == pytest.approx(-0.01, abs=1e-4)
    assert figures["second_offset_mv"] == pytest.approx(0.5, abs=1e-4)
    assert figures["history_pct"] == pytest.approx(0.03, abs=1e-4)


@pytest.mark.parametrize("first_history, second_history, expected", [
    (0.0003, -0.0001, 0.03),
    (-0.0001, 0.0003, 0.03),
    (-0.0003, 0.0001, -0.03),
    (0.0001, -0.0003, -0.03),
])
def test_pattern_bench_history_is_the_larger_read_either_order(
        tmp_path, first_history, second_history, expected):
    first = chained_reads(LEVELS, (-0.004, first_history, 0.0))
    second = chained_reads(LEVELS, (-0.004, second_history, 0.0), previous=first[-1])
    figures = pattern_figures(tmp_path, LEVELS, first, second)
    assert figures["history_pct"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("early, late", [(-2.0, 1.5), (1.5, -2.0)])
def test_pattern_bench_worst_cell_either_order(tmp_path, early, late):
    first = LEVELS.copy()
    first[1] += 1e-3 * early
    first[14] += 1e-3 * late
    figures = pattern_figures(tmp_path, LEVELS, first, LEVELS + 4e-3)
    assert figures["max_error_mv"] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("cell", [2, 13])
def test_pattern_bench_change_known_answer_either_order(tmp_path, cell):
    # every cell loses 0.05 %, one grows by 0.12 %, and the 33.4 mV cell
    # moves by 5 % but lies under 100 mV
    first = LEVELS - 0.004 * LEVELS
    second = first - 0.0005 * LEVELS
    second[cell] = first[cell] + 0.0012 * LEVELS[cell]
    second[15] = first[15] - 0.05 * LEVELS[15]
    figures = pattern_figures(tmp_path, LEVELS, first, second)
    assert figures["change_pct"] == pytest.approx(0.12, abs=1e-4)
    second = first - 0.0005 * LEVELS
    figures = pattern_figures(tmp_path, LEVELS, first, second)
    assert figures["change_pct"] == pytest.approx(-0.05, abs=1e-4)


def test_pattern_bench_needs_both_reads(tmp_path):
    table = synthetic_levels(LEVELS, LEVELS, LEVELS)
    table["valid"][table["time"] > table["time"][-1] - 20 * 12.5e-9] = 0.0
    write_table(tmp_path / "line.txt", table)
    with pytest.raises(measure.MeasureError):
        measure.bench_pattern(str(tmp_path), VDD)
    (tmp_path / "line.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_pattern(str(tmp_path), VDD)


def test_pattern_bench_refuses_a_garbled_table(tmp_path):
    with open(os.path.join(CASES, "garbled_wrdata.txt")) as handle:
        (tmp_path / "line.txt").write_text(handle.read())
    with pytest.raises(measure.MeasureError):
        measure.bench_pattern(str(tmp_path), VDD)


def test_pattern_bench_refuses_the_dc_pattern_alone(tmp_path):
    # every previous read is near minus the value, so the history fit is
    # collinear
    first = chained_reads(DC_PATTERN, (-0.004, 0.0, 0.0))
    with pytest.raises(measure.MeasureError, match="collinear"):
        pattern_figures(tmp_path, DC_PATTERN, first, first)


def test_pattern_levels_pass_the_collinearity_check():
    # the regressors of both passes, the written values standing in for
    # the reads before them
    for values, previous in ((LEVELS[1:], LEVELS[:-1]), (LEVELS, np.roll(LEVELS, 1))):
        assert np.corrcoef(values, previous)[0, 1] ** 2 < 0.1
        fit = measure.error_fit(values, 0.996 * values + 0.0002 * previous, previous)
        assert fit["gain_pct"] == pytest.approx(-0.4, abs=1e-9)
        assert fit["history_pct"] == pytest.approx(0.02, abs=1e-9)


def test_levels_file_is_the_scripts_output():
    with open(random_levels.TARGET) as handle:
        assert handle.read() == random_levels.text()
    assert np.all(np.abs(LEVELS) <= 0.4)
    assert LEVELS[4:8] == pytest.approx([0.375, -0.375, 0.375, -0.375])
    # draws of seed 25 around the extremes
    assert LEVELS[3] == pytest.approx(-0.1056)
    assert LEVELS[8] == pytest.approx(-0.3030)
    assert LEVELS[15] == pytest.approx(0.0334)
