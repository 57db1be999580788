# ----------------------------------------------------------------------------
# plots.py   datasheet figures from the runs of a signoff report
# ----------------------------------------------------------------------------

import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402


def line_figure(folder, vdd, out):
    table = measure.read_table(os.path.join(folder, "line.txt"))
    writes, reads = measure.sample_instants(table, vdd, measure.CELLS)
    time = table["time"]
    vin = measure.value_at(time, table["vinp"] - table["vinn"], writes)
    vout = measure.value_at(time, table["voutp"] - table["voutn"], reads)
    cells = np.arange(measure.CELLS)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(cells, 1e3 * vin, "o", label="input when fb opened")
    top.plot(cells, 1e3 * vout, "x", label="output at the end of settling")
    top.set_ylabel("differential (mV)")
    top.legend(fontsize=8)
    bottom.bar(cells, 1e3 * (vout - vin))
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("cell")
    figure.suptitle("Line at 10 MS/s, 1.1035 MHz tone, extracted row, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loop_figure(folder, out):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for phase in ("write", "read", "reset"):
        voltage = measure.read_table(os.path.join(folder, f"loop_{phase}_v.txt"))
        current = measure.read_table(os.path.join(folder, f"loop_{phase}_i.txt"))
        frequency = voltage["frequency"]
        for loop in ("dm", "cm"):
            loop_gain = measure.middlebrook(
                voltage[f"{loop}_re"] + 1j * voltage[f"{loop}_im"],
                current[f"{loop}_re"] + 1j * current[f"{loop}_im"])
            label = f"{loop.upper()} {phase}"
            gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), label=label)
            phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), label=label)
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-40, 80)
    gain_axis.legend(fontsize=8)
    phase_axis.axhline(-180 + 55, color="grey", linewidth=0.5)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-270, 45)
    phase_axis.set_xlabel("frequency (Hz)")
    figure.suptitle("Loop gain at 10 MS/s, extracted row, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def error_figure(values_csv, out):
    """Read-back error of the line benches per corner and mode, from a
    signoff report's values.csv."""
    rows = {}
    with open(values_csv, newline="") as handle:
        for fields in csv.DictReader(handle):
            rows.setdefault(fields["row"], {})[fields["where"]] = float(fields["value"])
    corners = ["tt", "ss_cold", "ff_hot"]
    modes = [("error_fast", "10 MS/s"), ("error_slow", "2.5 MS/s")]
    for row, _ in modes:
        missing = [corner for corner in corners if corner not in rows.get(row, {})]
        if missing:
            raise measure.MeasureError(f"{values_csv}: no {row} at {', '.join(missing)}")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    place = np.arange(len(corners))
    for index, (row, label) in enumerate(modes):
        axis.bar(place + 0.35 * (index - 0.5), [rows[row][corner] for corner in corners],
                 0.35, label=label)
    axis.axhline(0.4, color="grey", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xticks(place, corners)
    axis.set_ylabel("RMS error (% FS)")
    axis.set_ylim(0, 0.5)
    axis.legend(fontsize=8, loc="upper left", ncol=3)
    figure.suptitle("Line read-back error, extracted row, noise estimate added", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def model_figure(folder, vdd, out):
    """Read-back errors of the model bench's transistor line and of the
    model on the same tone, cell by cell."""
    table = measure.read_table(os.path.join(folder, "line", "line_fast_line.txt"))
    transistor = measure.readback_errors_mv(table, vdd)
    written, readback = np.loadtxt(os.path.join(folder, "model_line.txt"), ndmin=2).T
    if len(written) != measure.CELLS:
        raise measure.MeasureError(f"{folder}: model_line.txt holds {len(written)} samples")
    model = 1e3 * (readback - written)
    cells = np.arange(measure.CELLS)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.bar(cells - 0.2, transistor, 0.4, label="transistors, extracted row")
    axis.bar(cells + 0.2, model, 0.4, label="real-number model")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("cell")
    axis.set_ylabel("read-back error (mV)")
    axis.legend(fontsize=8)
    figure.suptitle("Model against transistors, line at 10 MS/s, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) != 5:
        print("usage: plots.py LINE_RUN_FOLDER LOOP_RUN_FOLDER MODEL_RUN_FOLDER VALUES_CSV",
              file=sys.stderr)
        return 2
    line_figure(argv[1], 1.2, os.path.join(HERE, "line_fast_tt.png"))
    loop_figure(argv[2], os.path.join(HERE, "loop_tt.png"))
    model_figure(argv[3], 1.2, os.path.join(HERE, "model_tt.png"))
    error_figure(argv[4], os.path.join(HERE, "error_corners.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
