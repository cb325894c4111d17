"""Draws doc/response_tt.png (a generated file) from a signoff run: the ac bench at tt against the target."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from yamfilt import ladder, measure

run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yamfilt/spec/ac/tt/bench")
columns = measure.read_wrdata(run / "ac.dat", scale="frequency", names=("vd",))
frequency, response = columns["frequency"], columns["vd"]

figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
axes.semilogx(frequency, 20 * np.log10(np.abs(response)), label="extracted OTA, ac bench at tt, trimmed code")
axes.semilogx(frequency, 20 * np.log10(np.abs(ladder.target_response(frequency))), "--", label="elliptic target")
axes.set_xlim(1, 2000)
axes.set_ylim(-60, 5)
axes.set_xlabel("frequency (Hz)")
axes.set_ylabel("differential gain (dB)")
axes.grid(True, which="both", alpha=0.3)
axes.legend(loc="lower left", fontsize=8)
figure.tight_layout()
figure.savefig("doc/response_tt.png")
