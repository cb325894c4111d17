"""Figures of the yamfilt testbenches, read from ngspice wrdata files.

Decks write every file after these settings:

    set wr_vecnames
    set wr_singlescale
    set numdgt=12

With the default of 8 digits, two transient time points a few picoseconds
apart can print as one value, which is then read as a non-increasing sweep.
A complex vector takes two adjacent columns of one name, real part first.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A data file or a figure that cannot be measured."""


_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
_NAN = {"nan", "+nan", "-nan"}
_INFINITY = {"inf", "+inf", "-inf", "infinity", "+infinity", "-infinity"}


# file reading

def read_wrdata(path, scale=None, names=()):
    """Read a wrdata file into a dict of numpy columns, the sweep first.

    scale, if given, is the required name of the first column, and every
    name in names must be present.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise MeasurementError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line is truncated")

    lines = text.splitlines()
    header = lines[0].split()
    if not header or any(_NUMBER.fullmatch(token) for token in header):
        raise MeasurementError(
            f"{path}: no header line of vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header without data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}, line {number}: {len(fields)} fields, "
                f"the header names {len(header)}")
        row = []
        for field in fields:
            lowered = field.lower()
            if lowered in _NAN:
                raise MeasurementError(f"{path}, line {number}: NaN")
            if lowered in _INFINITY:
                raise MeasurementError(f"{path}, line {number}: infinite value")
            if not _NUMBER.fullmatch(field):
                raise MeasurementError(
                    f"{path}, line {number}: non-numeric field {field!r}")
            row.append(float(field))
        rows.append(row)
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value out of floating-point range")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in columns:
            raise MeasurementError(
                f"{path}: column {name!r} written twice (set wr_singlescale)")
        if index > 0 and index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1

    sweep_name = header[0]
    if scale is not None and sweep_name != scale:
        raise MeasurementError(
            f"{path}: sweep is {sweep_name!r}, expected {scale!r}")
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(missing)} "
            f"(found {', '.join(columns)})")
    if np.any(np.diff(columns[sweep_name]) <= 0):
        position = int(np.argmax(np.diff(columns[sweep_name]) <= 0)) + 3
        raise MeasurementError(
            f"{path}, line {position}: {sweep_name} does not increase")
    return columns


def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape:
        raise MeasurementError("frequency and response differ in shape")
    if frequency.size < 2:
        raise MeasurementError("sweep has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("sweep holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(magnitude == 0):
        raise MeasurementError("response is exactly zero at a sweep point")
    return np.log10(frequency), 20 * np.log10(magnitude)


# ac figures

def gain_db_at(frequency, response, at_hz):
    """Gain in dB at at_hz, interpolated linearly in log frequency."""
    log_frequency, gain = _sweep(frequency, response)
    return _gain_at(log_frequency, gain, at_hz)


def _gain_at(log_frequency, gain, at_hz):
    if not at_hz > 0:
        raise MeasurementError(f"frequency {at_hz} Hz is not positive")
    position = math.log10(at_hz)
    # allow for the rounding of the sweep's end points in the file
    slack = 1e-9
    if position < log_frequency[0] - slack or position > log_frequency[-1] + slack:
        raise MeasurementError(
            f"{at_hz:g} Hz lies outside the sweep "
            f"({10 ** log_frequency[0]:g} Hz to {10 ** log_frequency[-1]:g} Hz)")
    return float(np.interp(position, log_frequency, gain))


def passband_extremes(frequency, response, low_hz=1.0, high_hz=100.0):
    """Lowest and highest gain in dB from low_hz to high_hz inclusive."""
    if not low_hz < high_hz:
        raise MeasurementError("passband edges are out of order")
    log_frequency, gain = _sweep(frequency, response)
    inside = (log_frequency > math.log10(low_hz)) & (
        log_frequency < math.log10(high_hz))
    band = np.concatenate((
        [_gain_at(log_frequency, gain, low_hz)],
        gain[inside],
        [_gain_at(log_frequency, gain, high_hz)],
    ))
    return float(band.min()), float(band.max())


def rejection_db(frequency, response, pass_hz=10.0, stop_hz=450.0):
    """Gain at pass_hz less gain at stop_hz."""
    return (gain_db_at(frequency, response, pass_hz)
            - gain_db_at(frequency, response, stop_hz))


def cutoff_hz(frequency, response, reference_hz=10.0, drop_db=3.0):
    """First frequency above reference_hz where the gain is drop_db below it."""
    log_frequency, gain = _sweep(frequency, response)
    reference = _gain_at(log_frequency, gain, reference_hz)
    target = reference - drop_db

    previous_position, previous_gain = math.log10(reference_hz), reference
    above = log_frequency > previous_position
    for position, value in zip(log_frequency[above], gain[above]):
        if value <= target:
            fraction = (previous_gain - target) / (previous_gain - value)
            return float(10 ** (previous_position
                                + fraction * (position - previous_position)))
        previous_position, previous_gain = position, value
    raise MeasurementError(
        f"gain never falls {drop_db:g} dB below its {reference_hz:g} Hz value "
        f"inside the sweep")


def ac_figures(frequency, response):
    gain_min, gain_max = passband_extremes(frequency, response)
    return {
        "gain_min_db": gain_min,
        "gain_max_db": gain_max,
        "rejection_db": rejection_db(frequency, response),
        "fc_hz": cutoff_hz(frequency, response),
    }


# transient figures

def _whole_periods(frequency_hz, duration_s):
    cycles = frequency_hz * duration_s
    count = round(cycles)
    if count < 1 or abs(cycles - count) > 1e-6 * max(1.0, cycles):
        raise MeasurementError(
            f"a {duration_s:g} s window is not a whole number of periods "
            f"of {frequency_hz:g} Hz")
    return count


def tone_amplitudes(time, signal, frequencies_hz, duration_s):
    """Peak amplitudes of the given tones over the last duration_s of a record.

    The window must hold a whole number of periods of every tone.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in shape or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not duration_s > 0:
        raise MeasurementError("window length must be positive")
    span = time[-1] - time[0]
    if span < duration_s * (1 - 1e-9):
        raise MeasurementError(
            f"record spans {span:g} s, shorter than the {duration_s:g} s window")

    bins = [_whole_periods(frequency, duration_s) for frequency in frequencies_hz]
    start = time[-1] - duration_s
    inside = int(np.count_nonzero(time >= start))
    points = max(4096, 2 * inside, 8 * max(bins))
    grid = start + duration_s * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples)
    return np.array([2 * abs(spectrum[count]) / points for count in bins])


def tone_amplitude(time, signal, frequency_hz, duration_s):
    return float(tone_amplitudes(time, signal, [frequency_hz], duration_s)[0])


def thd_pct(time, signal, fundamental_hz=10.0, periods=5, highest_harmonic=9):
    """Total harmonic distortion in percent, harmonics 2 to highest_harmonic."""
    duration = _window(fundamental_hz, periods)
    orders = range(1, highest_harmonic + 1)
    amplitudes = tone_amplitudes(
        time, signal, [order * fundamental_hz for order in orders], duration)
    if amplitudes[0] == 0:
        raise MeasurementError(f"no {fundamental_hz:g} Hz fundamental")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def two_tone_figures(time, output, source, pass_hz=10.0, stop_hz=450.0,
                     periods=5):
    """Gain at pass_hz and rejection at stop_hz, both in dB, from one window."""
    duration = _window(pass_hz, periods)
    tones = [pass_hz, stop_hz]
    out_pass, out_stop = tone_amplitudes(time, output, tones, duration)
    in_pass, in_stop = tone_amplitudes(time, source, tones, duration)
    if min(out_pass, out_stop, in_pass, in_stop) == 0:
        raise MeasurementError("a tone is missing from the input or the output")
    gain_pass = 20 * math.log10(out_pass / in_pass)
    gain_stop = 20 * math.log10(out_stop / in_stop)
    return gain_pass, gain_pass - gain_stop


def _window(frequency_hz, periods):
    if not frequency_hz > 0:
        raise MeasurementError("tone frequency must be positive")
    if periods != int(periods) or periods < 1:
        raise MeasurementError(f"{periods} is not a whole number of periods")
    return int(periods) / frequency_hz


# dynamic range

def amplitude_at_thd(pairs, thd_limit_pct=1.0):
    """Output amplitude where THD first rises through thd_limit_pct.

    pairs holds (amplitude, thd_pct) in any order.  THD in dB is interpolated
    linearly against amplitude in dB between the two bracketing pairs.
    """
    pairs = sorted((float(amplitude), float(thd)) for amplitude, thd in pairs)
    if len(pairs) < 2:
        raise MeasurementError("fewer than two amplitudes")
    for amplitude, thd in pairs:
        if not (math.isfinite(amplitude) and math.isfinite(thd)
                and amplitude > 0 and thd > 0):
            raise MeasurementError(f"bad pair ({amplitude:g}, {thd:g})")
    if any(low[0] == high[0] for low, high in zip(pairs, pairs[1:])):
        raise MeasurementError("two runs share one amplitude")

    limit = 20 * math.log10(thd_limit_pct)
    points = [(20 * math.log10(a), 20 * math.log10(t)) for a, t in pairs]
    for (level_low, thd_low), (level_high, thd_high) in zip(points, points[1:]):
        if thd_low < limit <= thd_high:
            fraction = (limit - thd_low) / (thd_high - thd_low)
            return 10 ** ((level_low + fraction * (level_high - level_low)) / 20)
    raise MeasurementError(
        f"THD does not rise through {thd_limit_pct:g}% between the amplitudes "
        f"run ({pairs[0][0]:g} to {pairs[-1][0]:g})")


def dynamic_range_db(pairs, noise_rms_v, thd_limit_pct=1.0):
    """rms output at the THD limit over the integrated noise, in dB."""
    if not (math.isfinite(noise_rms_v) and noise_rms_v > 0):
        raise MeasurementError(f"noise {noise_rms_v:g} V rms is not positive")
    amplitude = amplitude_at_thd(pairs, thd_limit_pct)
    return 20 * math.log10(amplitude / math.sqrt(2) / noise_rms_v)


def read_figure(path, name):
    """Value of a "name = number" line in a text file."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None
    values = []
    for line in lines:
        key, separator, value = line.partition("=")
        if separator and key.strip() == name:
            value = value.strip()
            if not _NUMBER.fullmatch(value):
                raise MeasurementError(f"{path}: {name} is {value!r}")
            values.append(float(value))
    if len(values) != 1:
        raise MeasurementError(
            f"{path}: {len(values)} lines give {name}, expected one")
    return values[0]


# command line

def _measure_ac(folder, options):
    columns = read_wrdata(folder / "ac.dat", scale="frequency", names=["vd"])
    if not np.iscomplexobj(columns["vd"]):
        raise MeasurementError(f"{folder / 'ac.dat'}: vd is not complex")
    return ac_figures(columns["frequency"], columns["vd"])


def _measure_thd(folder, options):
    columns = read_wrdata(folder / "tran.dat", scale="time", names=["vd"])
    return {"thd_pct": thd_pct(columns["time"], columns["vd"],
                               options.fundamental, options.periods)}


def _measure_tones(folder, options):
    columns = read_wrdata(folder / "tones.dat", scale="time",
                          names=["vd", "vin"])
    gain, rejection = two_tone_figures(
        columns["time"], columns["vd"], columns["vin"],
        options.fundamental, options.stop, options.periods)
    return {"gain_db": gain, "rejection_db": rejection}


def _measure_range(folder, options):
    files = sorted(folder.glob("thd_*.dat"))
    if len(files) < 2:
        raise MeasurementError(f"{folder}: fewer than two thd_*.dat files")
    duration = _window(options.fundamental, options.periods)
    pairs = []
    for path in files:
        columns = read_wrdata(path, scale="time", names=["vd"])
        time, output = columns["time"], columns["vd"]
        amplitude = tone_amplitude(time, output, options.fundamental, duration)
        pairs.append((amplitude, thd_pct(time, output, options.fundamental,
                                         options.periods)))
    noise = read_figure(folder / "noise.txt", "vout_uv") * 1e-6
    return {"dr_db": dynamic_range_db(pairs, noise)}


ANALYSES = {
    "ac": _measure_ac,
    "thd": _measure_thd,
    "tones": _measure_tones,
    "range": _measure_range,
}

_EPILOG = """\
files read from DIR:
  ac     ac.dat      frequency, vd (complex, 1 V differential source)
  thd    tran.dat    time, vd
  tones  tones.dat   time, vd, vin (both tones in one run)
  range  thd_*.dat   time, vd (one file per source amplitude)
         noise.txt   a line "vout_uv = N", integrated output noise in uV rms
"""


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yamfilt.measure",
        description="Print yamfilt testbench figures from ngspice wrdata files.",
        epilog=_EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("analysis", choices=sorted(ANALYSES))
    parser.add_argument("--dir", help="data folder (default $SIGNOFF_DIR)")
    parser.add_argument("--fundamental", type=float, default=10.0,
                        help="fundamental or pass-band tone in Hz (10)")
    parser.add_argument("--stop", type=float, default=450.0,
                        help="stop-band tone of the tones run in Hz (450)")
    parser.add_argument("--periods", type=int, default=5,
                        help="fundamental periods analysed at the end (5)")
    options = parser.parse_args(argv)

    try:
        folder = options.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no --dir given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder")
        figures = ANALYSES[options.analysis](folder, options)
    except MeasurementError as error:
        print(f"measure {options.analysis}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


def print_figures(figures):
    """Print figures as the "name = number" lines that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
