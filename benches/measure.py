# ----------------------------------------------------------------------------
# measure.py   figures of the spuram benches from ngspice data
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

FULL_SCALE_MV = 800.0
CELLS = 16


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, keyed by vector name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path):
    """Lines 'name value' written by a deck for this script alone."""
    if not os.path.isfile(path):
        raise MeasureError(f"no value file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                value = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: value not finite")
            values[fields[0]] = value
    return values


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample instant outside the simulated time")
    return np.interp(instants, time, signal)


# ----------------------------------------------------------------------------
# Read-back error
# ----------------------------------------------------------------------------

def sample_instants(table, vdd, cells, reads=None):
    """Write instants are the opening edges of the feedback switch while the
    input switch is closed; read instants are the falling edges of valid."""
    reads_expected = cells if reads is None else reads
    time = table["time"]
    level = vdd / 2
    fb_open = crossings(time, table["fbgate"], level, rising=False)
    sin_closed = value_at(time, table["sin"], fb_open) > level
    writes = fb_open[sin_closed]
    read_instants = crossings(time, table["valid"], level, rising=False)
    if len(writes) != cells:
        raise MeasureError(f"{len(writes)} write samples, expected {cells}")
    if len(read_instants) != reads_expected:
        raise MeasureError(f"{len(read_instants)} read samples, expected {reads_expected}")
    if not np.all(read_instants > writes[-1]):
        raise MeasureError("a read sample precedes the last write")
    return writes, read_instants


def readbacks(table, vdd, cells, reads=None):
    """Differential input at the pins when the feedback switch opened for
    each cell, and differential output at each read, in volts."""
    writes, read_instants = sample_instants(table, vdd, cells, reads)
    time = table["time"]
    vin = value_at(time, table["vinp"] - table["vinn"], writes)
    vout = value_at(time, table["voutp"] - table["voutn"], read_instants)
    return vin, vout


def readback_errors_mv(table, vdd, cells=CELLS):
    """Output at each read minus input at its write, in mV."""
    vin, vout = readbacks(table, vdd, cells)
    return 1e3 * (vout - vin)


def error_fit(values, reads, previous=None):
    """Least-squares fit of each read's error against its written value,
    the previous read's value where one is given, and a constant, all in
    volts. Returns the gain and history terms in %, the offset in mV and
    the residue in mV RMS."""
    columns = [np.asarray(values, dtype=float)]
    if previous is not None:
        columns.append(np.asarray(previous, dtype=float))
    reads = np.asarray(reads, dtype=float)
    if any(column.shape != reads.shape or column.ndim != 1 for column in columns):
        raise MeasureError("fit inputs differ in length")
    if reads.size < 8:
        raise MeasureError("too few reads for a fit")
    if not all(np.all(np.isfinite(column)) for column in columns + [reads]):
        raise MeasureError("fit input not finite")
    if min(np.ptp(column) for column in columns) < 0.1:
        raise MeasureError("a regressor spans too little for a fit")

    # Two regressors that move together split one term between them at
    # random, so a variance inflation over 10 is refused.
    if len(columns) == 2:
        correlation = np.corrcoef(columns[0], columns[1])[0, 1]
        if correlation ** 2 > 0.9:
            raise MeasureError(f"value and previous value collinear (r = {correlation:.3f})")

    error = reads - columns[0]
    matrix = np.column_stack(columns + [np.ones_like(reads)])
    terms, _, _, _ = np.linalg.lstsq(matrix, error, rcond=None)
    residue = error - matrix @ terms
    return {
        "gain_pct": 100.0 * terms[0],
        "history_pct": 100.0 * terms[1] if previous is not None else None,
        "offset_mv": 1e3 * terms[-1],
        "residue_mv": 1e3 * math.sqrt(float(np.mean(residue ** 2))),
    }


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to compare")
    return float(values[np.argmax(np.abs(values))])


def read_change_pct(values, first, second):
    """Largest change of a cell from its first read to its second, in % of
    its written value, negative where the cell shrinks. Cells under 100 mV
    are left out, because a fixed shift would read as a large share of a
    small value."""
    values = np.asarray(values, dtype=float)
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if not values.shape == first.shape == second.shape:
        raise MeasureError("reads differ in length")
    kept = np.abs(values) >= 0.1
    if np.count_nonzero(kept) < 4:
        raise MeasureError("too few cells of 100 mV or more for a change per read")
    return largest(100.0 * (second[kept] - first[kept]) / values[kept])


def loss_per_read_pct(written, reads_v):
    """Largest change of one cell's read-back from one read to the next, in
    % of the written value, positive where the value shrinks."""
    reads_v = np.asarray(reads_v, dtype=float)
    if reads_v.size < 2:
        raise MeasureError("a loss per read needs two reads or more")
    if abs(written) < 0.1:
        raise MeasureError("written value too small for a loss per read")
    losses = -np.diff(reads_v) * np.sign(written) / abs(written) * 100.0
    return float(losses[np.argmax(np.abs(losses))])


def rms_error_pct(errors_mv, noise_mv):
    if noise_mv < 0 or not math.isfinite(noise_mv):
        raise MeasureError("noise estimate missing or negative")
    errors = np.asarray(errors_mv, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to average")
    rms = math.sqrt(float(np.mean(errors ** 2)) + noise_mv ** 2)
    return 100.0 * rms / FULL_SCALE_MV


def worst_error_mv(errors_mv):
    errors = np.asarray(errors_mv, dtype=float)
    if errors.size == 0:
        raise MeasureError("no errors to compare")
    return float(np.max(np.abs(errors)))


def noise_mv(values):
    """Write-phase sampled noise and read-phase output noise, both RMS
    differential volts from .noise, added in quadrature."""
    for name in ("noise_write_v", "noise_read_v"):
        if name not in values:
            raise MeasureError(f"{name} missing")
        if values[name] < 0:
            raise MeasureError(f"{name} negative")
    return 1e3 * math.hypot(values["noise_write_v"], values["noise_read_v"])


def average_power_mw(table, vdd):
    """Supply power averaged from the first rise of busy to its last fall,
    which spans a written and read line."""
    time = table["time"]
    level = vdd / 2
    rises = crossings(time, table["busy"], level, rising=True)
    falls = crossings(time, table["busy"], level, rising=False)
    if rises.size == 0 or falls.size == 0 or falls[-1] <= rises[0]:
        raise MeasureError("no busy interval to average over")
    start, stop = rises[0], falls[-1]
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    current = np.concatenate((value_at(time, table["supply"], [start]), table["supply"][inside],
                              value_at(time, table["supply"], [stop])))
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(span)))
    return 1e3 * vdd * charge / (stop - start)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin_deg(frequency, gain_db, phase_deg):
    """Phase margin of a loop gain that is positive at low frequency, with
    its real part above zero there: 180 plus its unwrapped phase where the
    magnitude first falls through 0 dB. A leakage zero under the lowest
    frequency can lift that phase well above zero, and an inverted loop
    sits near 180 degrees."""
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    phase = phase - 360.0 * round(phase[0] / 360.0)
    below = np.nonzero(gain_db < 0)[0]
    if gain_db[0] <= 0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    if abs(phase[0]) >= 90.0:
        raise MeasureError("loop gain not positive at the lowest frequency")
    if below.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    index = below[0]
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    log_f = math.log10(frequency[index - 1]) + fraction * (
        math.log10(frequency[index]) - math.log10(frequency[index - 1]))
    return 180.0 + crossing, 10 ** log_f


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def bench_line(folder, vdd):
    table = read_table(os.path.join(folder, "line.txt"))
    values = read_values(os.path.join(folder, "values.txt"))
    errors = readback_errors_mv(table, vdd)
    noise = noise_mv(values)
    return {
        "error_pct": rms_error_pct(errors, noise),
        "error_rms_mv": math.sqrt(float(np.mean(errors ** 2))),
        "error_worst_mv": worst_error_mv(errors),
        "noise_estimate_mv": noise,
        "power_mw": average_power_mw(table, vdd),
    }


def bench_pattern(folder, vdd):
    """Sixteen levels written once and read in two bursts. The worst cell
    and the straight line through the read-backs are the first read's, the
    line being the error fit against the written value alone. Each read is
    also fitted with the previous read's value, in its own pass, because
    the second holds the first's change. The first read of the line has no
    previous read and is left out of the first pass's fit, and the history
    figure is the larger of the two passes' terms. The error is the
    transient's alone, with no noise. The fit refuses a previous read's
    value collinear with the value, as it is in a DC pattern whose every
    neighbour is near minus the value, so the seeded levels keep the
    extremes to four cells."""
    table = read_table(os.path.join(folder, "line.txt"))
    values, outputs = readbacks(table, vdd, CELLS, reads=2 * CELLS)
    first, second = outputs[:CELLS], outputs[CELLS:]
    errors = 1e3 * (first - values)
    line = error_fit(values, first)
    fits = {
        "first": error_fit(values[1:], first[1:], first[:-1]),
        "second": error_fit(values, second, outputs[CELLS - 1:-1]),
    }
    figures = {
        "max_error_mv": worst_error_mv(errors),
        "gain_error_pct": line["gain_pct"],
        "offset_mv": line["offset_mv"],
        "residue_mv": line["residue_mv"],
        "error_pct": rms_error_pct(errors, 0.0),
        "error_worst_mv": worst_error_mv(errors),
        "history_pct": largest([fit["history_pct"] for fit in fits.values()]),
        "change_pct": read_change_pct(values, first, second),
    }
    for read, fit in fits.items():
        for name, value in fit.items():
            figures[f"{read}_{name}"] = value
    return figures


def bench_single(folder, vdd, cells):
    table = read_table(os.path.join(folder, "line.txt"))
    return readback_errors_mv(table, vdd, cells)


def bench_pedestal(folder, vdd):
    """Cells 0 to 2 hold 0, +375 and -375 mV."""
    errors = bench_single(folder, vdd, 3)
    return {
        "pedestal_mv": float(errors[0]),
        "pedestal_high_mv": float(errors[1]),
        "pedestal_low_mv": float(errors[2]),
    }


def bench_reread(folder, vdd):
    """One cell written once and read three times."""
    table = read_table(os.path.join(folder, "line.txt"))
    vin, vout = readbacks(table, vdd, 1, reads=3)
    return {
        "loss_per_read_pct": loss_per_read_pct(vin[0], vout),
        "first_read_error_mv": 1e3 * float(vout[0] - vin[0]),
    }


def bench_droop(folder, vdd):
    """Cells 0 and 1 written alike; cell 0 read at once, cell 1 after the
    hold. Both reads give an error against the same written input."""
    table = read_table(os.path.join(folder, "line.txt"))
    time = table["time"]
    level = vdd / 2
    fb_open = crossings(time, table["fbgate"], level, rising=False)
    writes = fb_open[value_at(time, table["sin"], fb_open) > level]
    reads = crossings(time, table["valid"], level, rising=False)
    if len(writes) != 2 or len(reads) != 3:
        raise MeasureError(f"{len(writes)} writes and {len(reads)} reads, expected 2 and 3")
    vout = value_at(time, table["voutp"] - table["voutn"], reads)
    vin = value_at(time, table["vinp"] - table["vinn"], writes)
    at_once = vout[0] - vin[0]
    held = vout[2] - vin[1]
    return {"droop_mv": 1e3 * abs(held - at_once)}


def loop_gain_plateau(frequency, gain_db):
    """Largest loop gain below the first 0 dB crossing and its frequency.
    Leakage from the summing nodes lowers a read loop's gain under a few
    kilohertz, where no read lasts, and the OTA's dominant pole lowers it
    above, so the plateau between them is the gain that a read settles
    with, and a lower bound of it."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.size < 3 or frequency.size != gain_db.size or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop sweep too short or not rising in frequency")
    below = np.nonzero(gain_db < 0)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    if below[0] == 0:
        raise MeasureError("loop gain below 0 dB at the lowest frequency")
    index = int(np.argmax(gain_db[:below[0]]))
    if index == below[0] - 1:
        raise MeasureError("loop gain rises up to its crossing")
    return float(gain_db[index]), float(frequency[index])


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one
    point: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# A read starts with its summing nodes at the reset level, so the read
# configuration's operating point is trusted within this of it.
READ_DROP_V = 0.005


def bench_loop(folder, vdd):
    figures = {}
    worst = {}
    for phase in ("write", "read", "reset"):
        values = read_values(os.path.join(folder, f"loop_{phase}_values.txt"))
        name = f"sum_cm_{phase}_v"
        if name not in values:
            raise MeasureError(f"{name} missing")
        if not 0 < values[name] < vdd:
            raise MeasureError(f"{name} outside the supply")
        figures[name] = values[name]
        drop = f"sum_drop_{phase}_v"
        if drop not in values:
            raise MeasureError(f"{drop} missing")
        figures[drop] = values[drop]
        if phase == "read" and abs(values[drop]) > READ_DROP_V:
            raise MeasureError(f"read summing nodes {1e3 * values[drop]:.1f} mV off the reset level")
        voltage = read_table(os.path.join(folder, f"loop_{phase}_v.txt"))
        current = read_table(os.path.join(folder, f"loop_{phase}_i.txt"))
        frequency = voltage["frequency"]
        if not np.allclose(frequency, current["frequency"]):
            raise MeasureError(f"{phase}: injection runs on different frequencies")
        for loop in ("dm", "cm"):
            loop_gain = middlebrook(
                voltage[f"{loop}_re"] + 1j * voltage[f"{loop}_im"],
                current[f"{loop}_re"] + 1j * current[f"{loop}_im"])
            gain_db = 20 * np.log10(np.abs(loop_gain))
            phase_deg = np.degrees(np.angle(loop_gain))
            margin, crossing = phase_margin_deg(frequency, gain_db, phase_deg)
            figures[f"{loop}_{phase}_pm_deg"] = margin
            figures[f"{loop}_{phase}_crossing_mhz"] = crossing / 1e6
            plateau, at = loop_gain_plateau(frequency, gain_db)
            figures[f"{loop}_{phase}_gain_db"] = plateau
            figures[f"{loop}_{phase}_gain_khz"] = at / 1e3
            figures[f"{loop}_{phase}_gain_1khz_db"] = float(np.interp(3.0, np.log10(frequency), gain_db))
            worst[loop] = min(worst.get(loop, math.inf), margin)
    figures["dm_pm_deg"] = worst["dm"]
    figures["cm_pm_deg"] = worst["cm"]
    return figures


def bench_one_cell(folder, vdd):
    """Read-back error of cell 0. The start-up decks print the common-mode
    figure themselves."""
    return {"readback_error_mv": abs(float(bench_single(folder, vdd, 1)[0]))}


BENCHES = {
    "line": bench_line,
    "pattern": bench_pattern,
    "pedestal": bench_pedestal,
    "single_high": bench_one_cell,
    "reread": bench_reread,
    "droop": bench_droop,
    "loop": bench_loop,
    "startup": bench_one_cell,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        print("measure.py: SIGNOFF_VDD not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder, vdd)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
