import argparse

import numpy as np
from scipy.interpolate import CubicSpline

from lna_measure.wrdata import MeasureError, read_table, report, run

TONE_LOW = 2.10e9
TONE_HIGH = 2.18e9
PERIOD = 50e-9
MIN_PERIODS = 1
SAMPLES_PER_PERIOD = 4096
SOURCE_IMPEDANCE = 100.0


def power_dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (8 * SOURCE_IMPEDANCE) / 1e-3)


def uniform_record(path, settle, period=PERIOD, samples_per_period=SAMPLES_PER_PERIOD):
    """Resample vout onto a uniform grid over the last whole periods after settle."""
    table = read_table(path)
    time = table.scale
    vout = table.real("vout")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice can repeat a time point at a breakpoint, which the spline does not accept
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, vout = time[keep], vout[keep]

    start = max(settle, time[0])
    periods = int(np.floor((time[-1] - start) / period + 1e-9))
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"{path}: {time[-1] - start:g} s left after settling, {MIN_PERIODS * period:g} s are needed")
    count = periods * samples_per_period
    grid = time[-1] - periods * period + np.arange(count) * (period / samples_per_period)
    return periods * period, CubicSpline(time, vout)(grid)


def tone_amplitudes(record_length, samples, frequencies):
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    amplitudes = []
    for frequency in frequencies:
        position = frequency * record_length
        index = int(round(position))
        if abs(position - index) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz is not on a bin of the {record_length:g} s record")
        if not 0 < index < len(spectrum) - 1:
            raise MeasureError(f"{frequency:g} Hz is beyond the resampled band")
        amplitudes.append(abs(spectrum[index]))
    return np.array(amplitudes)


def two_tone(path, emf, settle, tones=(TONE_LOW, TONE_HIGH), period=PERIOD):
    """Input, fundamental and third-order output powers in dBm for one input level."""
    if emf <= 0:
        raise MeasureError(f"source amplitude must be positive, got {emf:g}")
    low, high = tones
    record_length, samples = uniform_record(path, settle, period)
    fundamental = tone_amplitudes(record_length, samples, [low, high])
    intermod = tone_amplitudes(record_length, samples, [2 * low - high, 2 * high - low])
    if np.any(intermod == 0):
        raise MeasureError(f"{path}: no third-order product at the output")
    return {
        "pin": power_dbm(emf),
        "fundamental": power_dbm(np.sqrt(np.mean(fundamental ** 2))),
        "intermod": power_dbm(np.sqrt(np.mean(intermod ** 2))),
        "gain": 20 * np.log10(np.sqrt(np.mean(fundamental ** 2)) / (emf / 2)),
    }


def intercept(level):
    return level["pin"] + (level["fundamental"] - level["intermod"]) / 2


def measure(low_path, low_emf, high_path, high_emf, settle, tones=(TONE_LOW, TONE_HIGH), period=PERIOD):
    if tones[0] == tones[1]:
        raise MeasureError("the two tones must differ")
    if not high_emf > low_emf:
        raise MeasureError(f"higher level {high_emf:g} V is not above the lower level {low_emf:g} V")
    low = two_tone(low_path, low_emf, settle, tones, period)
    high = two_tone(high_path, high_emf, settle, tones, period)
    return {
        "iip3_lg_dbm": intercept(low),
        "iip3_lg_hi_dbm": intercept(high),
        "im3_slope": (high["intermod"] - low["intermod"]) / (high["pin"] - low["pin"]),
        "gain_lg_db": low["gain"],
    }


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.iip3",
        description="Two-tone IIP3 of the high-linearity mode from two transient runs.")
    parser.add_argument("--low-file", required=True, help="time/vout table at the lower input level")
    parser.add_argument("--low-emf", type=float, required=True, help="source EMF peak per tone, V")
    parser.add_argument("--high-file", required=True, help="time/vout table at the higher input level")
    parser.add_argument("--high-emf", type=float, required=True, help="source EMF peak per tone, V")
    parser.add_argument("--settle", type=float, required=True, help="time discarded at the start, s")
    parser.add_argument("--tones", type=float, nargs=2, default=[TONE_LOW, TONE_HIGH], help="Hz")
    parser.add_argument("--period", type=float, default=PERIOD, help="common period of the tones, s")
    args = parser.parse_args()
    report(measure(args.low_file, args.low_emf, args.high_file, args.high_emf, args.settle,
                   tuple(args.tones), args.period))


if __name__ == "__main__":
    run(main)
