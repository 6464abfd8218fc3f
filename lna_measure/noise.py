import argparse
from fnmatch import fnmatchcase

import numpy as np

from lna_measure.wrdata import MeasureError, band_values, read_table, report, run, sanitize

BAND_LOW = 0.8e9
BAND_HIGH = 2.5e9
TRIM_CODES = 8
TOTAL = "onoise_spectrum"
INPUT_REFERRED = "inoise_spectrum"
SOURCES = ("onoise_rsp", "onoise_rsn")
SUM_TOLERANCE = 0.01
BOLTZMANN = 1.380649e-23
SOURCE_RESISTANCE = 50.0
TEMPERATURE_TOLERANCE = 0.5


def source_temperatures(table, resistance=SOURCE_RESISTANCE):
    """Temperature of each source resistor in kelvin, from its output noise and the source's transfer."""
    gain = table.real(TOTAL) / table.real(INPUT_REFERRED)
    return {name: (table.real(name) / gain) ** 2 / (4 * BOLTZMANN * resistance) for name in SOURCES}


def noise_figure(path, source_temperature=None, source_resistance=SOURCE_RESISTANCE):
    table = read_table(path)
    total = table.real(TOTAL)
    source = sum(table.real(name) ** 2 for name in SOURCES)
    if np.any(source <= 0):
        raise MeasureError(f"{path}: source resistor noise is zero")
    if source_temperature is not None:
        for name, kelvin in source_temperatures(table, source_resistance).items():
            error = np.max(abs(kelvin - source_temperature))
            if not error <= TEMPERATURE_TOLERANCE:
                raise MeasureError(f"{path}: {name.removeprefix('onoise_')} sits {error:.2f} K away from "
                                   f"{source_temperature:g} K")
    return table.scale, 10 * np.log10(total ** 2 / source)


def worst_noise_figure(path, band_low=BAND_LOW, band_high=BAND_HIGH, source_temperature=None,
                       source_resistance=SOURCE_RESISTANCE):
    frequency, nf_db = noise_figure(path, source_temperature, source_resistance)
    return band_values(frequency, nf_db, band_low, band_high, path).max()


def trim_sweep(paths, band_low=BAND_LOW, band_high=BAND_HIGH, source_temperature=None,
               source_resistance=SOURCE_RESISTANCE):
    """Worst in-band noise figure per trim code, then the best code."""
    worst = [worst_noise_figure(path, band_low, band_high, source_temperature, source_resistance)
             for path in paths]
    best = int(np.argmin(worst))
    results = {f"nf_code{code}_db": value for code, value in enumerate(worst)}
    results["nf_hg_db"] = worst[best]
    results["best_code"] = best
    return results


def device_powers(path):
    """Each device's output noise power, from a table at one frequency."""
    table = read_table(path)
    if len(table) != 1:
        raise MeasureError(f"{path}: expected one frequency, found {len(table)} rows")
    names = [name for name in table.names if name.startswith("onoise_") and name != TOTAL]

    # ngspice adds per-source vectors (onoise_r1_thermal, onoise_r1_1overf) next to the
    # device total onoise_r1, so a name that extends another name after "_" is skipped
    known = set(names)
    devices = [name for name in names
               if not any(name[:index] in known for index, char in enumerate(name) if char == "_")]
    if not devices:
        raise MeasureError(f"{path}: no onoise_* device columns")

    power = {name: table.real(name)[0] ** 2 for name in devices}
    total = sum(power.values())
    if total <= 0:
        raise MeasureError(f"{path}: total output noise is zero")
    if TOTAL in table.columns:
        spectrum = table.real(TOTAL)[0] ** 2
        if abs(total - spectrum) > SUM_TOLERANCE * spectrum:
            raise MeasureError(
                f"{path}: device noise powers add up to {100 * total / spectrum:.2f} % of {TOTAL}")
    return power, total


def device_shares(path):
    """Each device's share of the output noise power in percent, largest first."""
    power, total = device_powers(path)
    shares = {}
    for name in sorted(power, key=power.get, reverse=True):
        label = "share_" + sanitize(name.removeprefix("onoise_"))
        if label in shares:
            raise MeasureError(f"{path}: two devices give the name {label}")
        shares[label] = 100 * power[name] / total
    return shares


def check_noisy(path, patterns):
    """Every device that matches a pattern (ngspice name without onoise_) must give output noise."""
    power, _ = device_powers(path)
    for pattern in patterns:
        matched = [name for name in power if fnmatchcase(name.removeprefix("onoise_"), pattern.lower())]
        if not matched:
            raise MeasureError(f"{path}: no device matches {pattern}")
        silent = [name.removeprefix("onoise_") for name in matched if not power[name] > 0]
        if silent:
            raise MeasureError(f"{path}: {len(silent)} of {len(matched)} devices matching {pattern} "
                               f"give no noise: {', '.join(silent)}")


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.noise",
        description="Noise figure per trim code, or each device's share of the output noise.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pattern", help="noise table path per code, with {code} standing for 0, 1, ...")
    source.add_argument("--contributions", metavar="FILE", help="onoise_* table or rawfile at one frequency")
    parser.add_argument("--top", type=int, help="with --contributions, print only this many of the largest shares")
    parser.add_argument("--noisy", nargs="+", default=[], metavar="PATTERN",
                        help="with --contributions, devices (glob on the ngspice name) that must give noise")
    parser.add_argument("--source-temperature", type=float,
                        help="K: fail unless the source resistors' noise is that of this temperature")
    parser.add_argument("--source-resistance", type=float, default=SOURCE_RESISTANCE,
                        help="each source resistor, ohm")
    parser.add_argument("--codes", type=int, default=TRIM_CODES, help="number of trim codes")
    parser.add_argument("--band-low", type=float, default=BAND_LOW, help="Hz")
    parser.add_argument("--band-high", type=float, default=BAND_HIGH, help="Hz")
    args = parser.parse_args()

    if args.contributions:
        check_noisy(args.contributions, args.noisy)
        shares = device_shares(args.contributions)
        if args.top is not None:
            if args.top < 1:
                raise MeasureError("--top needs at least one device")
            shares = dict(list(shares.items())[:args.top])
        report(shares)
        return
    if "{code}" not in args.pattern:
        raise MeasureError(f"pattern {args.pattern} has no {{code}} field")
    if args.codes < 1:
        raise MeasureError("at least one trim code is needed")
    paths = [args.pattern.replace("{code}", str(code)) for code in range(args.codes)]
    report(trim_sweep(paths, args.band_low, args.band_high, args.source_temperature, args.source_resistance))


if __name__ == "__main__":
    run(main)
