# ----------------------------------------------------------------------------
# model.py   model parameters from block decks, model against transistors
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import subprocess
import sys

import numpy as np

import measure
import run_decks

ROOT = run_decks.ROOT
MODEL_SOURCES = ["model/spuram_model.sv", "rtl/spuram_sequencer.sv", "model/spuram_line_tb.sv"]
LINE_TOP = "spuram_line_tb"

# 113 is prime, so 113 cycles in 1024 samples visit every code phase once.
SAMPLES = 1024
TONE_CYCLES = 113
SAMPLE_RATE_HZ = 10.0e6

INTEGER_PARAMETERS = {"SEED", "TICKS", "BURSTS", "COHERENT"}

# A bit-line step that is the level less a near constant, as after a
# precharge, cannot be told from the gain. Where the part of the steps that
# the levels do not explain is under this fraction of the levels' spread,
# the bit line's share is folded into the gain error.
SEPARATION = 0.1


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def parameter_text(name, value):
    """A -P value that iverilog reads as intended. iverilog accepts a value
    it cannot parse with a message and exit status 0, so every value is
    checked and written here."""
    if not name.isidentifier():
        raise measure.MeasureError(f"parameter name {name!r} not an identifier")
    if name in INTEGER_PARAMETERS:
        if isinstance(value, bool) or int(value) != value:
            raise measure.MeasureError(f"parameter {name} = {value!r} not an integer")
        return str(int(value))
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"parameter {name} = {value!r} not a number") from None
    if not math.isfinite(number):
        raise measure.MeasureError(f"parameter {name} = {value!r} not finite")
    return repr(number)


def build_model(folder, name, top, sources, parameters):
    """Compiles a testbench top with its parameters and returns the .vvp path."""
    vvp = os.path.abspath(os.path.join(folder, f"{name}.vvp"))
    command = ["iverilog", "-g2012", "-o", vvp]
    for key, value in parameters.items():
        command += ["-P", f"{top}.{key}={parameter_text(key, value)}"]
    command += [os.path.join(ROOT, source) for source in sources]
    if os.path.exists(vvp):
        os.remove(vvp)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or not os.path.isfile(vvp):
        first = output.strip().splitlines()[:1] or [f"exit {result.returncode}"]
        raise measure.MeasureError(f"iverilog {name}: {first[0]}")
    return vvp


def read_samples(path, count):
    """Rows 'input readback' in volts, exactly count of them."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no sample file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise measure.MeasureError(f"{path}:{number}: expected 'input readback'")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in row):
                raise measure.MeasureError(f"{path}:{number}: value not finite")
            rows.append(row)
    if len(rows) != count:
        raise measure.MeasureError(f"{path}: {len(rows)} samples, expected {count}")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def run_model(folder, name, parameters, count, top=LINE_TOP, sources=MODEL_SOURCES):
    vvp = build_model(folder, name, top, sources, parameters)
    output = os.path.abspath(os.path.join(folder, f"{name}.txt"))
    if os.path.exists(output):
        os.remove(output)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", vvp, f"+out={output}"], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"vvp {name}: exit {result.returncode}, see {log}")
    return read_samples(output, count)


# ----------------------------------------------------------------------------
# Figures of a model run
# ----------------------------------------------------------------------------

def model_error_pct(written, readback):
    """RMS read-back error in % FS. The noise is in the samples."""
    return measure.rms_error_pct(1e3 * (np.asarray(readback) - np.asarray(written)), 0.0)


def sndr_db(samples, cycles):
    """SNDR of a coherent tone: the power in the tone's bin against every
    other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or count & (count - 1):
        raise measure.MeasureError(f"{count} samples, expected a power of two")
    if not 0 < cycles < count // 2:
        raise measure.MeasureError(f"{cycles} cycles outside the first Nyquist zone")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = float(np.sum(power)) - signal
    if signal <= 0 or signal < float(np.max(np.delete(power, cycles))):
        raise measure.MeasureError("the tone's bin is not the largest")
    if rest <= 0:
        raise measure.MeasureError("no noise or distortion, SNDR undefined")
    return 10.0 * math.log10(signal / rest)


# ----------------------------------------------------------------------------
# Block extraction
# ----------------------------------------------------------------------------

def loop_gain(voltage, current):
    """Differential read-loop gain at its plateau, linear, and the frequency
    there, from Middlebrook's voltage and current ratios."""
    frequency = voltage["frequency"]
    if frequency.shape != current["frequency"].shape or not np.allclose(frequency, current["frequency"]):
        raise measure.MeasureError("loop injections run on different frequencies")
    gain = measure.middlebrook(voltage["dm_re"] + 1j * voltage["dm_im"],
                               current["dm_re"] + 1j * current["dm_im"])
    if gain[0].real <= 1.0:
        raise measure.MeasureError(f"read-loop gain {gain[0]:.3g} not above 1 at the lowest frequency")
    plateau_db, at = measure.loop_gain_plateau(frequency, 20.0 * np.log10(np.abs(gain)))
    return 10.0 ** (plateau_db / 20.0), at


def step_window(time, signal, start, stop):
    """Samples of one settling edge from start to stop, with the level at
    start as the origin and the level at stop as the final value."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise measure.MeasureError("too few points on the settling edge")
    initial, final = measure.value_at(time, signal, [start, stop])
    if abs(final - initial) < 0.05:
        raise measure.MeasureError("settling edge under 50 mV")
    return time[inside] - start, (signal[inside] - initial) / (final - initial), final - initial


def bandwidth_hz(time, signal, start, stop):
    """One-pole bandwidth from the tail of a settling edge: the time from
    20 % to 5 % of the step left is ln 4 time constants."""
    when, fraction, _ = step_window(time, signal, start, stop)
    left = 1.0 - fraction
    t20 = crossing_after(when, left, 0.20)
    t05 = crossing_after(when, left, 0.05)
    if t05 <= t20:
        raise measure.MeasureError("settling edge out of order")
    return math.log(4.0) / (2.0 * math.pi * (t05 - t20))


def slew_v_per_s(time, signal, start, stop, window=1.0e-9):
    """Steepest slope over window between the 10 % and 90 % points of a
    settling edge, so that switch kicks at its foot are left out."""
    when, fraction, step = step_window(time, signal, start, stop)
    t10 = crossing_after(when, fraction, 0.10, rising=True)
    t90 = crossing_after(when, fraction, 0.90, rising=True)
    if t90 - t10 < window:
        raise measure.MeasureError("edge shorter than the slope window")
    grid = np.arange(t10, t90 - window, window / 20.0)
    slope = (np.interp(grid + window, when, fraction) - np.interp(grid, when, fraction)) / window
    return float(np.max(slope)) * abs(step)


def crossing_after(time, signal, level, rising=False):
    """First time signal crosses level in one direction."""
    found = measure.crossings(time, signal, level, rising)
    if found.size == 0:
        raise measure.MeasureError(f"edge never crosses {level:g}")
    return float(found[0])


def droop_v_per_s(written, change, extra_hold):
    """Rate toward zero of a held value, from the change of its read-back
    over extra_hold seconds (positive where the value shrinks)."""
    if abs(written) < 0.1:
        raise measure.MeasureError("written value too small for a droop rate")
    if extra_hold < 1.0e-6:
        raise measure.MeasureError("the two holds differ by under 1 us")
    return -change * math.copysign(1.0, written) / extra_hold


# ----------------------------------------------------------------------------
# Deck results
# ----------------------------------------------------------------------------

def read_slots(table, vdd, writes_expected, reads_expected, joins_expected=None):
    """Write instants, read starts (fb opening with the input switch open)
    and read instants of a single-cell deck. joins_expected, where given,
    is the number of read starts, cut reads included."""
    time = table["time"]
    level = vdd / 2
    fb_open = measure.crossings(time, table["fbgate"], level, rising=False)
    sin_closed = measure.value_at(time, table["sin"], fb_open) > level
    writes = fb_open[sin_closed]
    starts = fb_open[~sin_closed]
    reads = measure.crossings(time, table["valid"], level, rising=False)
    if len(writes) != writes_expected or len(reads) != reads_expected:
        raise measure.MeasureError(f"{len(writes)} writes and {len(reads)} reads, "
                                   f"expected {writes_expected} and {reads_expected}")
    if joins_expected is not None and len(starts) != joins_expected:
        raise measure.MeasureError(f"{len(starts)} cells joined for a read, expected "
                                   f"{joins_expected}, so a read was cut before valid")
    begun = [starts[starts < instant] for instant in reads]
    if any(found.size == 0 for found in begun):
        raise measure.MeasureError("a read without its opening of fb")
    return writes, np.array([found[-1] for found in begun]), reads


def read_terms(inputs, errors, bitline_starts):
    """Pedestal, read gain error and bit-line share from three or more reads,
    each error taken as p + g v + b (v - bl), with v the value written and bl
    the bit line's level as the read began. Where the steps v - bl follow
    the levels (SEPARATION), b is reported as 0 and its part is in g and p."""
    try:
        inputs, errors, starts = (np.asarray(values, dtype=float).ravel()
                                  for values in (inputs, errors, bitline_starts))
    except (TypeError, ValueError):
        raise measure.MeasureError("read terms: a value is not a number") from None
    if inputs.size < 3 or errors.size != inputs.size or starts.size != inputs.size:
        raise measure.MeasureError("read terms need three reads or more, each with its "
                                   "error and bit-line level")
    if not all(np.all(np.isfinite(values)) for values in (inputs, errors, starts)):
        raise measure.MeasureError("read terms: a value is not finite")

    levels = np.column_stack([np.ones_like(inputs), inputs])
    spread = float(np.std(inputs))
    if spread < 0.05:
        raise measure.MeasureError("read terms need levels that spread over 50 mV or more")
    steps = inputs - starts
    left = steps - levels @ np.linalg.lstsq(levels, steps, rcond=None)[0]

    # folded: the pedestal and gain of the levels alone
    if float(np.sqrt(np.mean(left ** 2))) < SEPARATION * spread:
        terms = np.linalg.lstsq(levels, errors, rcond=None)[0]
        return {"pedestal_v": float(terms[0]), "read_gain_error": float(terms[1]),
                "bitline_share": 0.0}

    terms = np.linalg.lstsq(np.column_stack([levels, steps]), errors, rcond=None)[0]
    return {"pedestal_v": float(terms[0]), "read_gain_error": float(terms[1]),
            "bitline_share": float(terms[2])}


def pedestal_deck(path, vdd):
    """Cells written at 0, +375 and -375 mV and read once each, in that
    order. Each read finds the bit line precharged through sout to the
    output's reset level, taken as the output as fb opens, so the bit line's
    share folds into the read gain error. The +375 mV cell's edge gives the
    slew rate and bandwidth, and the output in reset before it the offset."""
    table = measure.read_table(path)
    writes, starts, reads = read_slots(table, vdd, 3, 3)
    time = table["time"]
    vout = table["voutp"] - table["voutn"]
    vin = measure.value_at(time, table["vinp"] - table["vinn"], writes)
    readback = measure.value_at(time, vout, reads)
    figures = read_terms(vin, readback - vin, measure.value_at(time, vout, starts))
    figures.update({
        "offset_v": float(measure.value_at(time, vout, [starts[1]])[0]),
        "bandwidth_hz": bandwidth_hz(time, vout, starts[1], reads[1]),
        "slew_v_per_s": slew_v_per_s(time, vout, starts[1], reads[1]),
    })
    return figures


def reread_deck(path, vdd):
    """One cell at +375 mV read three times: fraction lost per read."""
    vin, vout = measure.readbacks(measure.read_table(path), vdd, 1, reads=3)
    return measure.loss_per_read_pct(vin[0], vout) / 100.0


def droop_deck(path, vdd):
    """Cells 0 and 1 written alike, cell 0 read at once and cell 1 after the
    hold, with cell 0 read again between them. A further join fails the
    deck, because a read cut by a reset disturbs the cell it joined, and
    the first burst's next cell is the one held."""
    table = measure.read_table(path)
    time = table["time"]
    writes, _, reads = read_slots(table, vdd, 2, 3, joins_expected=3)
    vin = measure.value_at(time, table["vinp"] - table["vinn"], writes)
    vout = measure.value_at(time, table["voutp"] - table["voutn"], reads)
    change = (vout[2] - vin[1]) - (vout[0] - vin[0])
    return droop_v_per_s(vin[0], change, (reads[2] - writes[1]) - (reads[0] - writes[0]))


def loop_deck(folder):
    voltage = measure.read_table(os.path.join(folder, "loop_read_v.txt"))
    current = measure.read_table(os.path.join(folder, "loop_read_i.txt"))
    gain, _ = loop_gain(voltage, current)
    return gain


def run_line_deck(deck, folder, header, netlist):
    """Runs a deck that writes line.txt and renames the file after the deck,
    so a later deck that fails cannot leave this one's data in its place."""
    name = os.path.splitext(os.path.basename(deck))[0]
    source = os.path.join(folder, "line.txt")
    target = os.path.join(folder, f"{name}_line.txt")
    for path in (source, target):
        if os.path.exists(path):
            os.remove(path)
    run_decks.run_deck(deck, folder, header, netlist)
    if not os.path.isfile(source):
        raise measure.MeasureError(f"{deck}: no line.txt written")
    os.replace(source, target)
    return target


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def characterise_loop(folder, header, netlist):
    """Loop gain and noise decks, each read as soon as it ends."""
    figures = {}
    for name in ("loop_read_v.txt", "loop_read_i.txt", "values.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    run_decks.run_deck("benches/model_loop.spice", folder, header, netlist)
    figures["loop_gain"] = loop_deck(folder)

    values_path = os.path.join(folder, "values.txt")
    run_decks.run_deck("benches/noise_fast.spice", folder, header, netlist)
    figures["noise_v"] = measure.noise_mv(measure.read_values(values_path)) / 1e3
    return figures


def characterise_cells(folder, vdd, header, netlist):
    """Cell decks, each read as soon as it ends."""
    os.makedirs(folder, exist_ok=True)
    figures = {}
    path = run_line_deck("benches/pedestal.spice", folder, header, netlist)
    figures.update(pedestal_deck(path, vdd))

    path = run_line_deck("benches/reread.spice", folder, header, netlist)
    figures["loss_per_read"] = reread_deck(path, vdd)

    path = run_line_deck("benches/droop.spice", folder, header, netlist)
    figures["droop_v_per_s"] = droop_deck(path, vdd)
    return figures


def model_parameters(figures):
    # The fit's gain error holds the finite loop gain, which the model
    # applies on its own.
    return {
        "LOOP_GAIN":       figures["loop_gain"],
        "BANDWIDTH_HZ":    figures["bandwidth_hz"],
        "SLEW_V_PER_S":    figures["slew_v_per_s"],
        "OFFSET_V":        figures["offset_v"],
        "PEDESTAL_V":      figures["pedestal_v"],
        "DROOP_V_PER_S":   figures["droop_v_per_s"],
        "LOSS_PER_READ":   figures["loss_per_read"],
        "NOISE_V":         figures["noise_v"],
        "SEED":            1,
        "READ_GAIN_ERROR": figures["read_gain_error"] + 1.0 / figures["loop_gain"],
        "BITLINE_SHARE":   figures["bitline_share"],
    }


def transistor_errors_mv(folder, vdd, header, netlist):
    """The line bench's transistor run, its read-back errors taken as
    line_fast takes them."""
    os.makedirs(folder, exist_ok=True)
    table = measure.read_table(run_line_deck("benches/line_fast.spice", folder, header, netlist))
    return measure.readback_errors_mv(table, vdd)


def bench(folder, vdd, header, netlist):
    # The transistor line, the loop and noise decks and the cell decks run
    # side by side, each in a folder of its own, so the bench takes about
    # the time of the transistor line alone.
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        line = pool.submit(transistor_errors_mv, os.path.join(folder, "line"), vdd, header, netlist)
        cells = pool.submit(characterise_cells, os.path.join(folder, "cells"), vdd, header, netlist)
        figures = characterise_loop(folder, header, netlist)
        figures.update(cells.result())
        errors = line.result()
    parameters = model_parameters(figures)
    transistor = measure.rms_error_pct(errors, 1e3 * figures["noise_v"])

    written, readback = run_model(folder, "model_line", parameters, 16)
    model = model_error_pct(written, readback)

    coherent = dict(parameters, BURSTS=SAMPLES // 16, COHERENT=1,
                    TONE_HZ=SAMPLE_RATE_HZ * TONE_CYCLES / SAMPLES)
    _, samples = run_model(folder, "model_sndr", coherent, SAMPLES)

    return {
        "agreement_pct": abs(transistor - model),
        "sndr_db": sndr_db(samples, TONE_CYCLES),
        "transistor_error_pct": transistor,
        "model_error_pct": model,
        "loop_gain_db": 20.0 * math.log10(figures["loop_gain"]),
        "bandwidth_mhz": figures["bandwidth_hz"] / 1e6,
        "slew_v_per_us": figures["slew_v_per_s"] / 1e6,
        "offset_mv": 1e3 * figures["offset_v"],
        "pedestal_mv": 1e3 * figures["pedestal_v"],
        "droop_mv_per_us": 1e3 * figures["droop_v_per_s"] / 1e6,
        "noise_mv": 1e3 * figures["noise_v"],
        "loss_per_read_pct": 100.0 * figures["loss_per_read"],
        "read_gain_error_pct": 100.0 * figures["read_gain_error"],
        "bitline_share_pct": 100.0 * figures["bitline_share"],
    }


def loop_bench(folder, header, netlist):
    """The read-loop gain T that the model takes, from the same deck."""
    for name in ("loop_read_v.txt", "loop_read_i.txt"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    run_decks.run_deck("benches/model_loop.spice", folder, header, netlist)
    return {"loop_gain_db": 20.0 * math.log10(loop_deck(folder))}


def main(argv):
    if len(argv) not in (1, 2) or argv[1:] not in ([], ["loop"]):
        print("usage: model.py [loop]", file=sys.stderr)
        return 2
    environment = run_decks.signoff_environment("model.py")
    if environment is None:
        return 2
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        if argv[1:] == ["loop"]:
            figures = loop_bench(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                                 environment["SIGNOFF_NETLIST"])
        else:
            figures = bench(environment["SIGNOFF_DIR"], vdd, environment["SIGNOFF_HEADER"],
                            environment["SIGNOFF_NETLIST"])
    except (measure.MeasureError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.py: {name} not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
