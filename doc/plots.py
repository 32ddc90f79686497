# ----------------------------------------------------------------------
# plots.py              Datasheet plots from a sign-off run's data
# ----------------------------------------------------------------------
#
# Writes the notch at each corner, the output noise at typical, the last
# tap's response and the wake-up from the runs under
# build/signoff/equalizer/spec, the notch against input amplitude from
# doc/amplitude.csv (make amplitude), the notch over mismatch from
# doc/mismatch.csv (make mismatch), the drawn line from
# build/gds (make all), and the channel's eyes from the typical run of
# make channel. Every plot whose data exist is written; a missing one is
# named and make plots fails.
#
#     python3 -m doc.plots [SPEC_FOLDER [CHANNEL_FOLDER]]

import io
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from benches import channel, ngspice
from benches.blocks import read_complex
from benches.eye import prbs7
from benches.measure import MeasureError
from model.fit import EqualizerModel

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SIZE = (6, 3.6)
DPI = 100
METADATA = {"Software": "make plots (doc/plots.py)"}
PALETTE = 64

# corner  run folder         label
NOTCH_RUNS = [
    ("typical", "typical",       "typical, 27 C"),
    ("slow",    "slow_temp_-20", "slow, -20 C"),
    ("fast",    "fast_temp_85",  "fast, 85 C"),
]
BANDWIDTH_RUNS = [("slow_temp_85", "slow, 85 C"), ("typical_temp_85", "typical, 85 C"),
                  ("fast_temp_-20", "fast, -20 C")]
WAKE_RUN = "typical"
CHANNEL_RUN = ROOT / "build" / "signoff" / "channel_typical" / "spec" / "notch" / "typical_temp_27.0"
LAYOUT_GDS = ROOT / "build" / "gds" / "delay_line.gds"


def save(figure, name):
    """Written with a palette of PALETTE colours, which keeps every plot small."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(PALETTE)
    info = PngImagePlugin.PngInfo()
    for key, value in METADATA.items():
        info.add_text(key, value)
    image.save(DOC / name, optimize=True, pnginfo=info)


# ----------------------------------------------------------------------
# Notch
# ----------------------------------------------------------------------

def notch_plot(folder, label, name):
    model = EqualizerModel.load(folder / "model.json")
    chosen = json.loads((folder / "codes.json").read_text())
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for run, entry in sorted(chosen.items(), key=lambda item: item[1]["target"]):
        freq, data = read_complex(folder / ("%s_sweep.dat" % run), ["h"])
        low = np.abs(data["h"][np.argmin(np.abs(freq - 300e6))])
        text = "%.0f GHz, codes %s" % (entry["target"] / 1e9, " ".join(map(str, entry["codes"])))
        line, = axis.plot(freq / 1e9, 20 * np.log10(np.abs(data["h"]) / low), label=text)
        predicted = model.response(entry["codes"], freq)
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(predicted) / low), "--", color=line.get_color())
    axis.set_xscale("log")
    axis.set_xlim(0.1, 20)
    axis.set_ylim(-50, 10)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain re 300 MHz (dB)")
    axis.set_title("Programmed notches, %s: transistors (solid), model (dashed)" % label, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    save(figure, name)


# ----------------------------------------------------------------------
# Last tap
# ----------------------------------------------------------------------

def bandwidth_plot(runs):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for label, folder in runs:
        table = np.loadtxt(folder / "bandwidth.dat", skiprows=1)
        response = table[:, 1] + 1j * table[:, 2]
        axis.plot(table[:, 0] / 1e9, 20 * np.log10(np.abs(response) / np.abs(response[0])), label=label)
    axis.axhline(-3, color="grey", lw=0.8)
    axis.set_xscale("log")
    axis.set_xlim(0.01, 60)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain re 10 MHz (dB)")
    axis.set_title("Last tap at +31, others at 0", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "bandwidth.png")


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def noise_plot(folder, label):
    chosen = json.loads((folder / "codes.json").read_text())
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for run, entry in sorted(chosen.items(), key=lambda item: item[1]["target"]):
        table = ngspice.read_table(folder / ("%s_noise.dat" % run), ["frequency", "onoise_spectrum"])
        axis.plot(table["frequency"] / 1e9, table["onoise_spectrum"] * 1e9,
                  label="%.0f GHz codes" % (entry["target"] / 1e9))
    axis.set_xscale("log")
    axis.set_xlim(0.001, 10)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.set_title("Differential output noise density, %s" % label, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, "noise.png")


# ----------------------------------------------------------------------
# Amplitude
# ----------------------------------------------------------------------

def amplitude_plot(path):
    lines = path.read_text().splitlines()
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line.split(",") for line in lines if line and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    column = {name: k for k, name in enumerate(header)}

    def number(text):
        try:
            return float(text)
        except ValueError:
            return np.nan

    amplitude = np.array([number(row[column["input_mvppd"]]) for row in rows])
    notch = np.array([number(row[column["notch_5ghz_db"]]) for row in rows])
    gain = np.array([number(row[column["tap4_gain_db"]]) for row in rows])
    compression = [note for note in notes if note.startswith("1 dB compression")]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(amplitude[np.isfinite(notch)], notch[np.isfinite(notch)], "o-", ms=3)
    upper.axhline(25, color="grey", lw=0.8, ls="--")
    upper.axvline(200, color="grey", lw=0.8)
    upper.set_ylabel("5 GHz notch (dB)", fontsize=8)
    upper.set_title("Typical, 27 C: notch and full-weight tap against input amplitude", fontsize=9)
    upper.grid(True, alpha=0.3)
    lower.plot(amplitude[np.isfinite(gain)], gain[np.isfinite(gain)], "o-", ms=3)
    lower.axhline(-1, color="grey", lw=0.8, ls="--")
    lower.axvline(200, color="grey", lw=0.8)
    lower.set_xlabel("Input at the pins (mVppd)")
    lower.set_ylabel("Tap 4 at +31 (dB)", fontsize=8)
    if compression:
        lower.text(0.02, 0.08, compression[0], transform=lower.transAxes, fontsize=7)
    lower.grid(True, alpha=0.3)
    save(figure, "amplitude.png")


# ----------------------------------------------------------------------
# Notch over mismatch
# ----------------------------------------------------------------------

def mismatch_plot(path):
    """Each sample's notch at each target, nominal and calibrated codes, from doc/mismatch.csv."""
    import csv
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = [row for row in csv.DictReader(lines) if row["seed"] not in ("median", "worst") and row["notch_db"]]
    if not rows:
        raise ValueError("%s holds no sample's notch" % path.name)
    sets = sorted({(row["corner"], row["temp_c"], row["codes_from"], row["scored_at_c"]) for row in rows})
    figure, axes = plt.subplots(figsize=(7.5, 2.8), dpi=DPI)
    for index, key in enumerate(sets):
        chosen = [row for row in rows if (row["corner"], row["temp_c"], row["codes_from"], row["scored_at_c"]) == key]
        targets = np.array([float(row["target_ghz"]) for row in chosen])
        depths = np.array([float(row["notch_db"]) for row in chosen])
        label = "%s %g C, %s codes" % (key[0], float(key[1]), key[2].split()[0])
        if key[3] != key[1]:
            label += ", scored at %g C" % float(key[3])
        axes.plot(targets + 0.08 * (index - (len(sets) - 1) / 2), depths, "o", ms=4, label=label)
    axes.axhline(25, color="grey", lw=0.8, ls="--")
    axes.set_xticks([4, 5, 6])
    axes.set_xlabel("Notch target (GHz)")
    axes.set_ylabel("Notch (dB)")
    axes.set_title("Notch of each mismatch sample", fontsize=9)
    axes.legend(fontsize=6.5, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(True, alpha=0.3)
    save(figure, "mismatch.png")


# ----------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------

def wake_plot(folder):
    table = ngspice.read_table(folder / "wake.dat", ["time", "i_vcc", "v_out", "v_ready", "v_pd"])
    time = table["time"] * 1e6
    level = 0.5 * np.max(table["v_pd"])
    released = np.flatnonzero((table["v_pd"][:-1] > level) & (table["v_pd"][1:] <= level))
    if released.size == 0:
        raise MeasureError("wake.dat: pd is never released")
    release = time[released[-1] + 1]
    pulsed = np.flatnonzero((table["v_pd"][:-1] <= level) & (table["v_pd"][1:] > level))
    pulse = time[pulsed[-1] + 1] if pulsed.size else None
    ready = np.flatnonzero((time > release) & (table["v_ready"] > level))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    upper.plot(time, -table["i_vcc"] * 1e3, lw=0.8)
    upper.set_ylabel("VCC current (mA)", fontsize=8)
    title = "Wake-up, typical: pd released at %.2f us" % release
    if pulse is not None and pulse < release:
        title = "Wake-up, typical: pd pulsed at %.2f us, released at %.2f us" % (pulse, release)
    upper.set_title(title, fontsize=9)
    lower.plot(time, table["v_out"] * 1e3, lw=0.8)
    lower.axhline(0, color="grey", lw=0.8)
    lower.set_ylabel("Output offset (mV)", fontsize=8)
    lower.set_xlabel("Time (us)")
    for axis in (upper, lower):
        axis.axvline(release, color="grey", lw=0.8, ls="--")
        if ready.size:
            axis.axvline(time[ready[0]], color="tab:green", lw=0.8, ls="--")
        axis.grid(True, alpha=0.3)
    if ready.size:
        lower.text(time[ready[0]], lower.get_ylim()[0], " ready", color="tab:green", fontsize=7,
                   va="bottom", ha="right")
    save(figure, "wake.png")


# ----------------------------------------------------------------------
# Channel eyes
# ----------------------------------------------------------------------

def channel_plot(folder):
    result = json.loads((folder / channel.RESULT).read_text())
    if "transient" not in result:
        raise MeasureError("%s: the channel run has no transient" % folder)
    table = ngspice.read_table(folder / "channel_tran.dat", ["time", "v_pins", "v_out"])
    before, after = channel.recorded(folder)
    period = channel.PERIOD
    start = channel.SETTLE_PATTERNS * prbs7().size * period
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axis, name, found, title in ((axes[0], "v_pins", before, "at the pins"),
                                     (axes[1], "v_out", after, "at the output, codes %s"
                                      % " ".join(map(str, result["codes"])))):
        # one pattern: the record repeats it, and every trace costs file size
        keep = (table["time"] >= start) & (table["time"] < start + prbs7().size * period)
        time, value = table["time"][keep], table[name][keep]

        # two bits around each eye centre
        centre = found.latency + found.phase
        folded = ((time - centre + period) % (2 * period)) - period
        order = np.argsort(time)
        breaks = np.flatnonzero(np.diff(folded[order]) < 0) + 1
        for piece_time, piece in zip(np.split(folded[order], breaks), np.split(value[order], breaks)):
            axis.plot(piece_time / period, piece * 1e3, color="tab:blue", lw=0.4)
        axis.set_title("%s\nheight %.1f mV, width %.0f ps" % (title, found.height * 1e3, found.width * 1e12),
                       fontsize=8)
        axis.set_xlabel("Time from the sampling point (UI)", fontsize=8)
        axis.set_xlim(-1, 1)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Differential (mV)", fontsize=8)
    figure.suptitle("PRBS7 at %g Gb/s through %g ps rms of multimode fibre, typical, 27 C"
                    % (channel.BIT_RATE / 1e9, channel.SIGMA * 1e12), fontsize=9)
    save(figure, "channel_eye.png")


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def layout_plot(gds):
    if not gds.is_file():
        raise MeasureError("no %s (make all)" % gds)
    from layout import plot
    plot.main(str(gds), str(DOC / "delay_line_layout.png"), width=6.67)


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "equalizer" / "spec"
    channel_run = Path(argv[2]) if len(argv) > 2 else CHANNEL_RUN
    jobs = [("notch %s" % corner, notch_plot,
             (spec / "notch" / run, label, "notch.png" if corner == "typical" else "notch_%s.png" % corner))
            for corner, run, label in NOTCH_RUNS]
    jobs += [("bandwidth", bandwidth_plot, ([(label, spec / "bandwidth" / run) for run, label in BANDWIDTH_RUNS],)),
             ("noise", noise_plot, (spec / "notch" / NOTCH_RUNS[0][1], NOTCH_RUNS[0][2])),
             ("amplitude", amplitude_plot, (DOC / "amplitude.csv",)),
             ("mismatch", mismatch_plot, (DOC / "mismatch.csv",)),
             ("wake", wake_plot, (spec / "wake" / WAKE_RUN,)),
             ("channel eyes", channel_plot, (channel_run,)),
             ("layout", layout_plot, (LAYOUT_GDS,))]
    missing = []
    for name, plot, arguments in jobs:
        try:
            plot(*arguments)
        except (OSError, ValueError, KeyError, ngspice.SimulationError) as err:
            missing.append("%s: %s" % (name, str(err).splitlines()[0]))
            plt.close("all")
    for line in missing:
        print("plots: not written, %s" % line, file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
