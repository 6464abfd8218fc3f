import argparse
from pathlib import Path

from lna_measure.noise import BAND_HIGH, BAND_LOW, TRIM_CODES, trim_sweep
from lna_measure.sparams import measure as input_match
from lna_measure.wrdata import band_values, read_table, report, run

MATCH_CODES = (0, 4, 7)
MODES = ("hg", "lg")


def least_gain(directory, codes=TRIM_CODES):
    """Least HG gain over the band and every code, from the ac bench's gain_hg_code*.txt."""
    least = []
    for code in range(codes):
        path = directory / f"gain_hg_code{code}.txt"
        table = read_table(path)
        least.append(band_values(table.scale, table.real("gain"), BAND_LOW, BAND_HIGH, path).min())
    return min(least)


def figures(directory, source_temperature=None):
    """The figures of rows gain_hg, s11_hg, s11_lg and nf_hg from one netlist's ac, sp and noise runs."""
    directory = Path(directory)
    results = {"gain_hg_db": least_gain(directory / "ac")}
    for mode in MODES:
        worst = [input_match(directory / "sp" / f"sp_{mode}_code{code}.txt", mode)[f"s11_{mode}_db"]
                 for code in MATCH_CODES]
        results[f"s11_{mode}_db"] = max(worst)
    paths = [directory / "noise" / f"noise_code{code}.txt" for code in range(TRIM_CODES)]
    results["nf_hg_db"] = trim_sweep(paths, source_temperature=source_temperature)["nf_hg_db"]
    return results


def compare(reduced, extracted):
    results = {}
    for name, value in reduced.items():
        stem = name.removesuffix("_db")
        results[f"{stem}_reduced_db"] = value
        results[f"{stem}_magic_db"] = extracted[name]
        results[f"{stem}_diff_db"] = abs(value - extracted[name])
    return results


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.agreement",
        description="Gain, S11 and NF of the reduced netlist against Magic's own, from the same benches.")
    parser.add_argument("reduced", help="folder with the ac, sp and noise runs on the reduced netlist")
    parser.add_argument("magic", help="folder with the same runs on Magic's own netlist")
    parser.add_argument("--source-temperature", type=float, help="K, checked on the noise runs")
    args = parser.parse_args()
    report(compare(figures(args.reduced, args.source_temperature), figures(args.magic, args.source_temperature)))


if __name__ == "__main__":
    run(main)
