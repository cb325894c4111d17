"""Draws doc/response.png, doc/noise.png and doc/thd.png (generated files) for the datasheet.

    PYTHONPATH=. python3 doc/plots.py build/signoff/yamfilt

reads a sign-off run of signoff/yamfilt.toml: the trim bench's ac runs at mid
code and at the trimmed code, the noise bench's spectrum and the model bench's
blocks at tt, and the thd and range benches' waveforms.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from yamfilt import ladder, measure, model

CORNERS = {"tt": (0.60, 27), "ss_cold": (0.55, 0), "ff_hot": (0.65, 70)}
COLOURS = {"tt": "C0", "ss_cold": "C2", "ff_hot": "C3"}

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yamfilt") / "spec"


def ac(folder, point):
    name = "ac_%03dv_%gc.dat" % (round(point[0] * 100), point[1])
    columns = measure.read_wrdata(folder / name, scale="frequency", names=("vd",))
    return columns["frequency"], columns["vd"]


# response before and after trim
figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
for corner, point in CORNERS.items():
    for stage, style in (("untrimmed", "--"), ("trimmed", "-")):
        frequency, response = ac(run / "trim" / corner / stage, point)
        gain = 20 * np.log10(np.abs(response))
        label = "%s, %s" % (corner, "mid code" if stage == "untrimmed" else "trimmed")
        whole.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=1, label=label)
        band.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=1)
target = 20 * np.log10(np.abs(ladder.target_response(frequency)))
whole.semilogx(frequency, target, ":", color="k", linewidth=1, label="elliptic target")
band.semilogx(frequency, target, ":", color="k", linewidth=1)
whole.set_xlim(1, 2000)
whole.set_ylim(-60, 5)
band.set_xlim(10, 300)
band.set_ylim(-5, 2)
for axes in (whole, band):
    axes.set_xlabel("frequency (Hz)")
    axes.grid(True, which="both", alpha=0.3)
whole.set_ylabel("differential gain (dB)")
whole.legend(fontsize=6, loc="lower left")
figure.suptitle("extracted OTA, trim bench at each corner's own supply and temperature", fontsize=9)
figure.tight_layout()
figure.savefig("doc/response.png")

# output noise density at tt, transistors and model
noise = measure.read_wrdata(run / "noise" / "tt" / "bench" / "noise.dat", scale="frequency",
                            names=("onoise_spectrum",))
blocks = model.load(run / "model" / "tt" / "blocks_trimmed.json")
top = model.read_top(Path("cells/yamfilt.sp"))
frequency = np.geomspace(1, 150, 200)
figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
axes.loglog(noise["frequency"], 1e6 * noise["onoise_spectrum"], color="C0", label="noise bench, extracted OTA")
axes.loglog(frequency, 1e6 * np.sqrt(model.noise_density(blocks, top, frequency)), "--", color="C1",
            label="model from the blocks")
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("output noise (uV/rtHz)")
axes.set_title("differential output noise at tt, code %d" % blocks.code, fontsize=9)
axes.grid(True, which="both", alpha=0.3)
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig("doc/noise.png")

# thd against output swing
figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
for corner, folder in (("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot"), ("ff_hot, 0.55 V", "ff_hot_vdd_0.55")):
    points = []
    files = [run / "thd" / folder / "bench" / "tran.dat"]
    if corner == "tt":
        files += sorted((run / "range" / "tt" / "bench").glob("thd_*.dat"))
    for path in files:
        columns = measure.read_wrdata(path, scale="time", names=("vd",))
        duration = 2 / 10.0
        swing = 2000 * measure.tone_amplitude(columns["time"], columns["vd"], 10.0, duration)
        points.append((swing, measure.thd_pct(columns["time"], columns["vd"], 10.0, 2)))
    points.sort()
    colour = COLOURS.get(corner, "C4")
    axes.plot(*zip(*points), "o-" if len(points) > 1 else "o", color=colour, label=corner)
axes.axhline(1.0, color="k", linewidth=0.8, linestyle=":")
axes.set_xlabel("differential output (mVpp), 10 Hz")
axes.set_ylabel("THD (%)")
axes.set_title("THD of the extracted OTA filter at its trimmed code", fontsize=9)
axes.grid(True, alpha=0.3)
axes.legend(fontsize=7)
figure.tight_layout()
figure.savefig("doc/thd.png")
