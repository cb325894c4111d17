"""A synthetic ECG with a 300 Hz interferer through the model of yamfilt.

The ECG is a sum of Gaussian waves (P, Q, R, S and T) repeated at 72 beats a
minute, with a QRS of about 1 mV, and a 3 mV sine at 300 Hz rides on it. Both
are periodic over five beats, so the filter's steady state is the product of
their spectrum with the model's response, taken by one FFT.
"""

import argparse
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from yamfilt import measure, model

BEATS_PER_MINUTE = 72
BEATS = 5
SAMPLE_HZ = 3600.0
INTERFERER_HZ = 300.0
INTERFERER_V = 3e-3

# wave: amplitude in volts, centre and width in seconds from the R peak
WAVES = {
    "p": (0.15e-3, -0.20, 0.025),
    "q": (-0.10e-3, -0.025, 0.008),
    "r": (1.00e-3, 0.0, 0.010),
    "s": (-0.25e-3, 0.025, 0.008),
    "t": (0.30e-3, 0.30, 0.040),
}
# window around each R peak that holds the QRS, wide enough for the filter's delay
QRS_WINDOW_S = (-0.06, 0.12)


def time_axis():
    period = 60.0 / BEATS_PER_MINUTE
    count = round(BEATS * period * SAMPLE_HZ)
    if abs(count - BEATS * period * SAMPLE_HZ) > 1e-6:
        raise ValueError("the beats do not fill a whole number of samples")
    return np.arange(count) / SAMPLE_HZ, period


def ecg(time, period):
    """One Gaussian per wave and beat, each beat's R peak in the middle of its period.

    Each wave is repeated a record earlier and later, so that the record wraps round.
    """
    signal = np.zeros_like(time)
    duration = len(time) / SAMPLE_HZ
    for beat in range(BEATS):
        centre = (beat + 0.5) * period
        for amplitude, offset, width in WAVES.values():
            for shift in (-duration, 0.0, duration):
                signal += amplitude * np.exp(-0.5 * ((time - centre - offset - shift) / width) ** 2)
    return signal


def interferer(time):
    return INTERFERER_V * np.sin(2 * math.pi * INTERFERER_HZ * time)


def filtered(signal, response_at):
    """The periodic steady-state output, response_at giving the filter at each FFT bin."""
    spectrum = np.fft.rfft(signal)
    frequency = np.fft.rfftfreq(len(signal), 1 / SAMPLE_HZ)
    return np.fft.irfft(spectrum * response_at(frequency), len(signal))


def tone_amplitude(signal, frequency_hz):
    """Amplitude of a tone that falls on an FFT bin of the record."""
    frequency = np.fft.rfftfreq(len(signal), 1 / SAMPLE_HZ)
    k = int(np.argmin(np.abs(frequency - frequency_hz)))
    if abs(frequency[k] - frequency_hz) > 1e-9:
        raise ValueError("%g Hz is not on a bin of the record" % frequency_hz)
    return 2 * abs(np.fft.rfft(signal)[k]) / len(signal)


def qrs_amplitudes(time, signal, period):
    """Peak-to-peak of each beat's QRS window."""
    values = []
    for beat in range(BEATS):
        centre = (beat + 0.5) * period
        inside = (time >= centre + QRS_WINDOW_S[0]) & (time <= centre + QRS_WINDOW_S[1])
        values.append(signal[inside].max() - signal[inside].min())
    return np.array(values)


def figures(response_at):
    """Interferer suppression and QRS error. The model is linear, so the ECG and the
    interferer are filtered apart and the QRS is measured on the ECG alone."""
    time, period = time_axis()
    clean = ecg(time, period)
    tone = interferer(time)
    output_clean = filtered(clean, response_at)
    output_tone = filtered(tone, response_at)
    residue = tone_amplitude(output_tone, INTERFERER_HZ)
    qrs_in = qrs_amplitudes(time, clean, period)
    qrs_out = qrs_amplitudes(time, output_clean, period)
    return {
        "interferer_suppression_db": 20 * math.log10(INTERFERER_V / residue),
        "interferer_out_uv": 1e6 * residue,
        "qrs_in_mv": 1e3 * qrs_in.mean(),
        "qrs_out_mv": 1e3 * qrs_out.mean(),
        "qrs_error_pct": 100 * (qrs_out.mean() / qrs_in.mean() - 1),
    }, (time, clean, clean + tone, output_clean + output_tone)


def model_response(blocks, top):
    """The model's response at FFT bins; the DC bin takes the block sweep's lowest point."""
    def response_at(frequency):
        frequency = np.asarray(frequency, dtype=float)
        lowest = blocks.otas[0].frequency[0]
        return model.response(blocks, top, np.maximum(frequency, lowest))
    return response_at


def plot(path, traces, blocks):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, clean, noisy, output = traces
    period = 60.0 / BEATS_PER_MINUTE
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.4), dpi=100)
    shown = time < 2 * period
    upper.plot(1e3 * time[shown], 1e3 * noisy[shown], color="0.6", linewidth=0.4, label="input, ECG and 3 mV at 300 Hz")
    upper.plot(1e3 * time[shown], 1e3 * output[shown], color="C0", linewidth=1.0, label="output, model")
    close = np.abs(time - 1.5 * period) < 0.15
    lower.plot(1e3 * time[close], 1e3 * clean[close], "k--", linewidth=0.8, label="ECG alone")
    lower.plot(1e3 * time[close], 1e3 * output[close], color="C0", linewidth=1.0, label="output, model")
    for axis in (upper, lower):
        axis.set_ylabel("differential (mV)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    lower.set_xlabel("time (ms)")
    upper.set_title("synthetic ECG through the model at %g V, %g C, code %d" % (blocks.vdd, blocks.temp, blocks.code),
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yamfilt.ecg", description=__doc__.splitlines()[0])
    parser.add_argument("blocks", help="blocks_trimmed.json of a model bench run")
    parser.add_argument("--out", help="write the figures here too")
    parser.add_argument("--plot", help="draw input and output into this PNG (needs matplotlib)")
    options = parser.parse_args(argv)
    command = "python3 -m yamfilt.ecg " + " ".join(shlex.quote(item) for item in (argv or sys.argv[1:]))

    try:
        blocks = model.load(options.blocks)
        top = model.read_top(Path("cells/yamfilt.sp"))
        values, traces = figures(model_response(blocks, top))
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"ecg: {error}", file=sys.stderr)
        return 1
    lines = ["# generated by make ecg, whose last step is: %s" % command,
             "# model from block simulations at %g V, %g C, code %d" % (blocks.vdd, blocks.temp, blocks.code)]
    lines += ["%s = %.3f" % item for item in values.items()]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if options.out:
        Path(options.out).write_text(text)
    if options.plot:
        plot(options.plot, traces, blocks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
