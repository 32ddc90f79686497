# ----------------------------------------------------------------------
# plots.py              Datasheet plots from a sign-off run's data
# ----------------------------------------------------------------------
#
# Writes doc/notch.png and doc/bandwidth.png from the typical runs of the
# notch and bandwidth benches under build/signoff/equalizer/spec.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.notch import read_complex
from model.fit import EqualizerModel

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"


def notch_plot(folder):
    model = EqualizerModel.load(folder / "model.json")
    chosen = json.loads((folder / "codes.json").read_text())
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for name, entry in sorted(chosen.items(), key=lambda item: item[1]["target"]):
        freq, data = read_complex(folder / ("%s_sweep.dat" % name), ["h"])
        low = np.abs(data["h"][np.argmin(np.abs(freq - 300e6))])
        label = "%.0f GHz, codes %s" % (entry["target"] / 1e9, " ".join(map(str, entry["codes"])))
        line, = axis.plot(freq / 1e9, 20 * np.log10(np.abs(data["h"]) / low), label=label)
        predicted = model.response(entry["codes"], freq)
        axis.plot(freq / 1e9, 20 * np.log10(np.abs(predicted) / low), "--", color=line.get_color())
    axis.set_xscale("log")
    axis.set_xlim(0.1, 20)
    axis.set_ylim(-45, 10)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain re 300 MHz (dB)")
    axis.set_title("Programmed notches, typical: transistors (solid), model (dashed)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "notch.png")


def bandwidth_plot(folders):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, folder in folders:
        table = np.loadtxt(folder / "bandwidth.dat", skiprows=1)
        response = table[:, 1] + 1j * table[:, 2]
        axis.plot(table[:, 0] / 1e9, 20 * np.log10(np.abs(response) / np.abs(response[0])), label=label)
    axis.axhline(-3, color="grey", lw=0.8)
    axis.set_xscale("log")
    axis.set_xlim(0.01, 60)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Last tap at +31, others at 0", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "bandwidth.png")


def main(argv):
    spec = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "equalizer" / "spec"
    notch_plot(spec / "notch" / "typical")
    runs = [(name.replace("_temp_", ", ") + " C", spec / "bandwidth" / name)
            for name in ("slow_temp_85", "typical_temp_85", "fast_temp_-20")]
    missing = [str(folder) for _, folder in runs if not (folder / "bandwidth.dat").is_file()]
    if missing:
        raise SystemExit("plots: no bandwidth data in %s" % ", ".join(missing))
    bandwidth_plot(runs)


if __name__ == "__main__":
    main(sys.argv)
