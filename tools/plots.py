import glob
import os
import re
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.transforms as transforms
import numpy as np

SIZE_INCHES = (6.4, 4.2)
DPI = 100


def read_pairs(path):
    pairs = {}
    with open(path) as handle:
        next(handle)
        for line in handle:
            words = line.split(None, 1)
            if len(words) == 2:
                pairs[words[0]] = words[1].strip()
    return pairs


# header line, then rows whose last column takes the rest of the line
def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for line in handle:
            if line.strip():
                rows.append(line.split(None, len(header) - 1))
    return header, rows


def number(text):
    return float(text) if text != "-" else np.nan


def log_figure(path, name):
    with open(path) as handle:
        values = re.findall(r"^\s*%s\s*=\s*(\S+)\s*$" % name, handle.read(), re.M)
    return float(values[-1]) if values else None


# failed runs have no value, so they are marked along the bottom of the axes rather than at a level
def mark_failures(axes, positions):
    if len(positions) == 0:
        return
    bottom = transforms.blended_transform_factory(axes.transData, axes.transAxes)
    axes.plot(positions, np.full(len(positions), 0.04), "x", color="tab:red", markersize=8, transform=bottom,
              label="failed run, no value")


def new_figure():
    return plt.figure(figsize=SIZE_INCHES, dpi=DPI)


def finish(figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04 * (caption.count("\n") + 1), 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(folder, run, figures, caption, out):
    data = np.loadtxt(os.path.join(folder, "spectrum.txt"), skiprows=1)
    frequency, level = data[1:, 0], data[1:, 1]
    figure = new_figure()
    axes = figure.add_subplot()
    axes.semilogx(frequency, level, linewidth=0.5, color="tab:blue")
    band_khz = float(run["band"]) / 1e3
    axes.axvline(band_khz * 1e3, color="tab:red", linestyle="--", linewidth=0.8, label="%g kHz band edge" % band_khz)
    if "sndr_long_db" in figures:
        axes.text(0.02, 0.95, "SNDR %s dB in %g kHz" % (figures["sndr_long_db"], band_khz), transform=axes.transAxes, va="top")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title("Model output spectrum, -6 dBFS tone, %s points" % run["long_points"])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, caption, out)


def plot_sine_spectrum(records, sine, run, figures, caption, out):
    points = run["sine_points"]
    transistor = np.loadtxt(os.path.join(sine, "spectrum.txt"), skiprows=1)
    model = np.loadtxt(os.path.join(records, "spectrum_model_%s.txt" % points), skiprows=1)
    if transistor.shape != model.shape:
        raise ValueError("the transistor and model spectra have %d and %d bins" % (len(transistor), len(model)))
    transistor_sndr = log_figure(os.path.join(sine, "post.log"), "sndr_db")
    if transistor_sndr is None:
        raise ValueError("no sndr_db in %s" % os.path.join(sine, "post.log"))
    band_khz = float(run["band"]) / 1e3
    figure = new_figure()
    axes = figure.add_subplot()
    axes.semilogx(model[1:, 0], model[1:, 1], linewidth=0.6, color="tab:orange",
                  label="model, SNDR %s dB" % figures.get("sine_model_sndr_db", "no value"))
    axes.semilogx(transistor[1:, 0], transistor[1:, 1], linewidth=0.6, color="tab:blue",
                  label="transistors, SNDR %.2f dB" % transistor_sndr)
    axes.axvline(band_khz * 1e3, color="tab:red", linestyle="--", linewidth=0.8, label="%g kHz band edge" % band_khz)
    axes.set_xlim(model[1, 0], model[-1, 0])
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title("Transistor and model spectra, -6 dBFS tone, %s points" % points)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, caption, out)


def plot_sndr(folder, run, caption, out):
    header, rows = read_table(os.path.join(folder, "sndr_amplitude.txt"))
    amplitude = np.array([number(row[0]) for row in rows])
    sndr = np.array([number(row[2]) for row in rows])
    failed = np.isnan(sndr)
    figure = new_figure()
    axes = figure.add_subplot()
    axes.plot(amplitude[~failed], sndr[~failed], "o-", markersize=4, color="tab:blue", label="model")
    mark_failures(axes, amplitude[failed])
    axes.axhline(0.0, color="0.5", linewidth=0.6)
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in %g kHz (dB)" % (float(run["band"]) / 1e3))
    axes.set_title("SNDR against amplitude, tone at %.1f kHz, %s points" % (float(run["short_tone"]) / 1e3, run["short_points"]))
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    finish(figure, caption, out)


def plot_dc_error(folder, run, caption, out):
    header, rows = read_table(os.path.join(folder, "dc_transfer.txt"))
    level = np.array([number(row[0]) for row in rows])
    error = np.array([number(row[2]) for row in rows])
    failed = np.isnan(error)
    figure = new_figure()
    axes = figure.add_subplot()
    axes.plot(level[~failed], error[~failed], "o-", markersize=4, color="tab:blue", label="model")
    mark_failures(axes, level[failed])
    axes.axhline(0.0, color="0.5", linewidth=0.6)
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("Mean less input (% of full scale)")
    axes.set_title("DC transfer error, mean of %s decisions" % run["dc_count"])
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    finish(figure, caption, out)


def plot_bode(folder, caption, out):
    data = np.loadtxt(os.path.join(folder, "bode.txt"), skiprows=1)
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    ugf_mhz = log_figure(os.path.join(folder, "run.log"), "ugf_mhz")
    figure = new_figure()
    gain_axes = figure.add_subplot(2, 1, 1)
    phase_axes = figure.add_subplot(2, 1, 2, sharex=gain_axes)
    gain_axes.semilogx(frequency, gain, color="tab:blue")
    phase_axes.semilogx(frequency, phase, color="tab:orange")
    gain_axes.axhline(0.0, color="0.5", linewidth=0.6)
    if ugf_mhz is not None:
        for axes in (gain_axes, phase_axes):
            axes.axvline(ugf_mhz * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        gain_axes.text(ugf_mhz * 1e6, 5, " %.1f MHz" % ugf_mhz, color="tab:red", fontsize=8)
    gain_axes.set_ylabel("Gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("OTA open-loop differential response, ph2 load")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    gain_axes.tick_params(labelbottom=False)
    finish(figure, caption, out)


def plot_step(folder, caption, out):
    data = np.loadtxt(os.path.join(folder, "step.txt"))
    time, value = data[:, 0], data[:, 1]
    with open(os.path.join(folder, "edges.txt")) as handle:
        ph2_rise, ph2_fall, ph1_fall = (float(word) for word in handle.read().split())
    settle_ns = log_figure(os.path.join(folder, "post.log"), "settle_ns")
    start, end = ph2_rise - 20e-9, ph1_fall
    shown = (time >= start) & (time <= end)
    final = np.interp(ph2_fall, time, value)
    before = np.interp(ph2_rise, time, value)
    band = 0.005 * abs(final - before)
    origin = ph2_rise
    figure = new_figure()
    axes = figure.add_subplot()
    axes.plot((time[shown] - origin) * 1e9, value[shown], color="tab:blue", label="y1p - y1n")
    axes.axhspan(final - band, final + band, color="tab:green", alpha=0.25, label="0.5% of the step")
    axes.axvline((ph2_fall - origin) * 1e9, color="0.5", linestyle=":", linewidth=0.8, label="end of ph2")
    if settle_ns is not None:
        axes.axvline(settle_ns, color="tab:red", linestyle="--", linewidth=0.8, label="settled, %.1f ns" % settle_ns)
    axes.set_xlabel("Time from the rise of ph2 (ns)")
    axes.set_ylabel("Differential output (V)")
    axes.set_title("First integrator, 0.5 V differential step in a long ph2")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right", fontsize=8)
    finish(figure, caption, out)


def single_folder(pattern):
    folders = glob.glob(pattern)
    if len(folders) != 1:
        sys.exit("error: expected one run folder for %s, found %d" % (pattern, len(folders)))
    return folders[0]


def main(build, sine_build, out):
    records = single_folder(os.path.join(build, "spec", "records", "*"))
    run = read_pairs(os.path.join(records, "run.txt"))
    figures = read_pairs(os.path.join(records, "figures.txt"))
    corner = run["corner"]
    where = "%s corner (%s, %s V, %s C), run of %s" % (corner, run["process"], run["vdd"], run["temp"], run["date"])
    model = "make records: real-number model, parameters from the block benches at the %s" % where
    bench = "make records: %%s bench at the %s, drawn OTA extracted" % where

    # the transistor run is dated by its decisions, written once the transient has finished
    sine = os.path.join(sine_build, "spec", "mod_sine", corner)
    decisions = os.path.join(sine, "decisions.txt")
    sine_date = time.strftime("%Y-%m-%d", time.gmtime(os.path.getmtime(decisions))) if os.path.exists(decisions) else "no date"
    both = ("make sine: mod_sine on transistors at the %s corner, run of %s\n"
            "make records: real-number model, parameters from the block benches at the %s") % (corner, sine_date, where)

    bode = os.path.join(build, "spec", "ota_bode", corner)
    step = os.path.join(build, "spec", "integ_step", corner)
    plots = [
        ("spectrum", lambda path: plot_spectrum(records, run, figures, model, path)),
        ("sine_spectrum", lambda path: plot_sine_spectrum(records, sine, run, figures, both, path)),
        ("sndr_amplitude", lambda path: plot_sndr(records, run, model, path)),
        ("dc_error", lambda path: plot_dc_error(records, run, model, path)),
        ("ota_bode", lambda path: plot_bode(bode, bench % "ota_bode", path)),
        ("integ_step", lambda path: plot_step(step, bench % "integ_step", path)),
    ]

    # a missing record costs its own plot only, and the run still fails
    os.makedirs(out, exist_ok=True)
    missing = 0
    for name, draw in plots:
        try:
            draw(os.path.join(out, name + ".png"))
        except FileNotFoundError as error:
            print("error: %s.png not drawn, missing %s" % (name, error.filename or error), file=sys.stderr)
            missing += 1
        except ValueError as error:
            print("error: %s.png not drawn, %s" % (name, error), file=sys.stderr)
            missing += 1
    return missing


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py BUILD_FOLDER SINE_FOLDER OUT_FOLDER")
    sys.exit(1 if main(sys.argv[1], sys.argv[2], sys.argv[3]) else 0)
