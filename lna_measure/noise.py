import argparse

import numpy as np

from lna_measure.wrdata import MeasureError, band_values, read_table, report, run, sanitize

BAND_LOW = 0.8e9
BAND_HIGH = 2.5e9
TRIM_CODES = 8
TOTAL = "onoise_spectrum"
SUM_TOLERANCE = 0.01


def noise_figure(path):
    table = read_table(path)
    total = table.real(TOTAL)
    source = table.real("onoise_rsp") ** 2 + table.real("onoise_rsn") ** 2
    if np.any(source <= 0):
        raise MeasureError(f"{path}: source resistor noise is zero")
    return table.scale, 10 * np.log10(total ** 2 / source)


def worst_noise_figure(path, band_low=BAND_LOW, band_high=BAND_HIGH):
    frequency, nf_db = noise_figure(path)
    return band_values(frequency, nf_db, band_low, band_high, path).max()


def trim_sweep(paths, band_low=BAND_LOW, band_high=BAND_HIGH):
    """Worst in-band noise figure per trim code, then the best code."""
    worst = [worst_noise_figure(path, band_low, band_high) for path in paths]
    best = int(np.argmin(worst))
    results = {f"nf_code{code}_db": value for code, value in enumerate(worst)}
    results["nf_hg_db"] = worst[best]
    results["best_code"] = best
    return results


def device_shares(path):
    """Each device's share of the output noise power in percent, largest first."""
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

    shares = {}
    for name in sorted(devices, key=power.get, reverse=True):
        label = "share_" + sanitize(name.removeprefix("onoise_"))
        if label in shares:
            raise MeasureError(f"{path}: two devices give the name {label}")
        shares[label] = 100 * power[name] / total
    return shares


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.noise",
        description="Noise figure per trim code, or each device's share of the output noise.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pattern", help="noise table path per code, with {code} standing for 0, 1, ...")
    source.add_argument("--contributions", metavar="FILE", help="onoise_* table at one frequency")
    parser.add_argument("--codes", type=int, default=TRIM_CODES, help="number of trim codes")
    parser.add_argument("--band-low", type=float, default=BAND_LOW, help="Hz")
    parser.add_argument("--band-high", type=float, default=BAND_HIGH, help="Hz")
    args = parser.parse_args()

    if args.contributions:
        report(device_shares(args.contributions))
        return
    if "{code}" not in args.pattern:
        raise MeasureError(f"pattern {args.pattern} has no {{code}} field")
    if args.codes < 1:
        raise MeasureError("at least one trim code is needed")
    paths = [args.pattern.replace("{code}", str(code)) for code in range(args.codes)]
    report(trim_sweep(paths, args.band_low, args.band_high))


if __name__ == "__main__":
    run(main)
