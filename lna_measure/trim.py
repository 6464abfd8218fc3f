import argparse

import numpy as np
from scipy.interpolate import CubicSpline

from lna_measure import noise
from lna_measure.wrdata import MeasureError, read_table, report, run, value_at

TONE = 1.5e9
TRIM_CODES = 8
MODES = ("hg", "lg")
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 100.0
SAMPLES_PER_PERIOD = 256
RESIDUAL_LIMIT = 0.05
WAVEFORM = "vout"
OUTPUT_NOISE = "onoise_spectrum"


def tone_amplitude(path, settle, periods, frequency=TONE):
    """Peak amplitude of the tone, by a least-squares sine fit over the last whole periods."""
    if periods < 1:
        raise MeasureError(f"at least one period must be fitted, got {periods}")
    table = read_table(path)
    time = table.scale
    vout = table.real(WAVEFORM)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # ngspice can repeat a time point at a breakpoint, which the spline does not accept
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, vout = time[keep], vout[keep]
    if len(time) < 4:
        raise MeasureError(f"{path}: {len(time)} time points are too few")

    period = 1 / frequency
    length = periods * period
    start = time[-1] - length
    if start < max(settle, time[0]) - 1e-6 * period:
        raise MeasureError(f"{path}: the record ends at {time[-1]:g} s, {periods} periods after "
                           f"{settle:g} s of settling need {settle + length:g} s")

    grid = start + np.arange(periods * SAMPLES_PER_PERIOD) * (period / SAMPLES_PER_PERIOD)
    samples = CubicSpline(time, vout)(grid)

    # offset and drift take up the slow step that the tone's start leaves in the coupling capacitors
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), grid - grid[0], np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = np.hypot(coefficients[2], coefficients[3])
    if not amplitude > 0:
        raise MeasureError(f"{path}: no {frequency:g} Hz tone at the output")
    residual = np.sqrt(np.mean((samples - basis @ coefficients) ** 2)) / amplitude
    if residual > RESIDUAL_LIMIT:
        raise MeasureError(f"{path}: the fit leaves {100 * residual:.1f} % of the tone, "
                           f"the output is not a clean {frequency:g} Hz tone")
    return amplitude


def tone_gain(path, emf, settle, periods, frequency=TONE):
    """Voltage gain from the source EMF (peak) to the output."""
    if not emf > 0:
        raise MeasureError(f"source EMF must be positive, got {emf:g}")
    return tone_amplitude(path, settle, periods, frequency) / emf


def output_noise(path, frequency=TONE):
    """Output noise power density in V^2/Hz with the input terminated."""
    table = read_table(path)
    density = value_at(table.scale, table.real(OUTPUT_NOISE), frequency, path)
    if not density > 0:
        raise MeasureError(f"{path}: output noise at {frequency:g} Hz is {density:g}")
    return density ** 2


def estimated_noise_figure(gain, noise_power, source_resistance=SOURCE_RESISTANCE):
    """Noise figure in dB from the gain from the source EMF and the output noise density."""
    if not gain > 0:
        raise MeasureError(f"gain must be positive, got {gain:g}")
    factor = noise_power / (gain ** 2 * 4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance)
    if factor < 1:
        raise MeasureError(f"output noise is {10 * np.log10(factor):.2f} dB below that of the source alone")
    return 10 * np.log10(factor)


def best_code(estimates):
    """Code of the lowest noise figure; the lower code wins a tie."""
    values = np.asarray(estimates, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("no code was measured")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a code's noise figure is not finite")
    return int(np.argmin(values))


def trim(tone_paths, noise_paths, emf, settle, periods, frequency=TONE, source_resistance=SOURCE_RESISTANCE):
    """Gain, estimated noise figure and the chosen code, one tone and one noise file per code."""
    if len(tone_paths) != len(noise_paths):
        raise MeasureError(f"{len(tone_paths)} tone files against {len(noise_paths)} noise files")
    gains = [tone_gain(path, emf, settle, periods, frequency) for path in tone_paths]
    estimates = [estimated_noise_figure(gain, output_noise(path, frequency), source_resistance)
                 for gain, path in zip(gains, noise_paths)]
    return gains, estimates, best_code(estimates)


def band_check(code, noise_paths, source_temperature=None):
    """Worst in-band noise figure of every code from .noise, the chosen code's and its loss against the best."""
    worst = [noise.worst_noise_figure(path, source_temperature=source_temperature) for path in noise_paths]
    if not 0 <= code < len(worst):
        raise MeasureError(f"code {code} is outside 0 to {len(worst) - 1}")
    return worst, worst[code], worst[code] - min(worst)


def estimate_error(estimates, noise_paths, frequency=TONE, source_temperature=None):
    """Largest difference between a code's estimate and its noise figure from .noise at the tone."""
    errors = []
    for estimate, path in zip(estimates, noise_paths):
        scale, nf_db = noise.noise_figure(path, source_temperature)
        errors.append(abs(estimate - value_at(scale, nf_db, frequency, path)))
    return max(errors)


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.trim",
        description="Production trim of one mode: tone gain and terminated output noise per code, "
                    "then the code of lowest noise figure.")
    parser.add_argument("--mode", required=True, choices=MODES)
    parser.add_argument("--tone", required=True, help="time/vout table per code, with {code} standing for 0, 1, ...")
    parser.add_argument("--noise", required=True, help="noise table per code, with {code} standing for 0, 1, ...")
    parser.add_argument("--emf", type=float, required=True, help="tone's source EMF, peak, V")
    parser.add_argument("--settle", type=float, required=True, help="time before the fitted periods, s")
    parser.add_argument("--periods", type=int, required=True, help="whole periods fitted at the end of the record")
    parser.add_argument("--frequency", type=float, default=TONE, help="Hz")
    parser.add_argument("--codes", type=int, default=TRIM_CODES, help="number of trim codes")
    parser.add_argument("--source-resistance", type=float, default=SOURCE_RESISTANCE, help="differential, ohm")
    parser.add_argument("--band", action="store_true",
                        help="also give the chosen code's worst noise figure over the band from the .noise "
                             "tables, and its loss against the best code")
    parser.add_argument("--source-temperature", type=float,
                        help="K, with --band: fail unless the source resistors' noise is that of this temperature")
    args = parser.parse_args()

    for option, pattern in (("--tone", args.tone), ("--noise", args.noise)):
        if "{code}" not in pattern:
            raise MeasureError(f"{option} pattern {pattern} has no {{code}} field")
    if args.codes < 1:
        raise MeasureError("at least one trim code is needed")
    codes = range(args.codes)
    tone_paths = [args.tone.replace("{code}", str(code)) for code in codes]
    noise_paths = [args.noise.replace("{code}", str(code)) for code in codes]

    gains, estimates, chosen = trim(tone_paths, noise_paths, args.emf, args.settle, args.periods,
                                    args.frequency, args.source_resistance)
    mode = args.mode
    results = {}
    for code in codes:
        results[f"gain_{mode}_code{code}_db"] = 20 * np.log10(gains[code])
        results[f"nf_estimate_{mode}_code{code}_db"] = estimates[code]
    results[f"trim_code_{mode}"] = chosen

    if args.band:
        worst, nf_db, loss_db = band_check(chosen, noise_paths, args.source_temperature)
        for code in codes:
            results[f"nf_{mode}_code{code}_db"] = worst[code]
        results[f"trim_nf_{mode}_db"] = nf_db
        results[f"trim_loss_{mode}_db"] = loss_db
        results[f"estimate_error_{mode}_db"] = estimate_error(estimates, noise_paths, args.frequency,
                                                              args.source_temperature)
    report(results)


if __name__ == "__main__":
    run(main)
