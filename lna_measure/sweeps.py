import argparse
import shutil
import subprocess
from pathlib import Path

import numpy as np

from lna_measure import iip3, model
from lna_measure.wrdata import MeasureError, run

ROOT = Path(__file__).resolve().parent.parent
SWEEP_DECK = ROOT / "benches" / "model_sweeps.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND_TONES = (0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)
TONE_SPACING = 0.1e9
LEVELS_DBM = (-40, -36, -32, -28, -24, -20, -16, -12, -8, -4, 0, 2, 4, 6, 8, 10, 12, 14, 16)
BAND_EMF = 15.905e-3
# the model holds no slow bias network, so 10 ns settle it
SWEEP_SETTLE = 10e-9
GAIN_HG_MIN_DB = 14.0
IIP3_LG_MIN_DBM = -8.0
SOURCE_IMPEDANCE = 100.0


def emf_of(dbm):
    return np.sqrt(8 * SOURCE_IMPEDANCE * 1e-3 * 10 ** (dbm / 10))


def output_dbm(amplitude):
    """Power into the mixer's 600 ohm."""
    return 10 * np.log10(amplitude ** 2 / (2 * model.LOAD_RESISTANCE) / 1e-3)


def flatness(directory, mode):
    path = Path(directory) / f"sweep_gain_{mode}.txt"
    _, frequency, differential, output = model.read_gain(path)
    return frequency, 20 * np.log10(np.abs(output / differential))


def band_intercepts(directory, mode):
    rows = []
    for low in BAND_TONES:
        tones = (low * 1e9, low * 1e9 + TONE_SPACING)
        level = iip3.two_tone(Path(directory) / f"sweep_band_{mode}_{low:.1f}.txt", BAND_EMF, SWEEP_SETTLE,
                              tones, model.TONE_PERIOD)
        rows.append((tones[0], tones[1], iip3.intercept(level)))
    return rows


def level_sweep(directory, mode):
    """Per input level: two-tone fundamental and third-order output, and the one-tone gain."""
    rows = []
    for dbm in LEVELS_DBM:
        record_length, samples = iip3.uniform_record(Path(directory) / f"sweep_level_{mode}_{dbm}.txt",
                                                     SWEEP_SETTLE, model.TONE_PERIOD)
        low, high = model.TONES
        fundamental = iip3.tone_amplitudes(record_length, samples, [low, high])
        intermod = iip3.tone_amplitudes(record_length, samples, [2 * low - high, 2 * high - low])
        record_length, samples = iip3.uniform_record(Path(directory) / f"sweep_single_{mode}_{dbm}.txt",
                                                     SWEEP_SETTLE, model.TONE_PERIOD)
        single = iip3.tone_amplitudes(record_length, samples, [low])[0]
        rows.append((dbm, output_dbm(np.sqrt(np.mean(fundamental ** 2))), output_dbm(np.sqrt(np.mean(intermod ** 2))),
                     20 * np.log10(single / (emf_of(dbm) / 2))))
    return rows


def compression_point(rows):
    """Input level where the one-tone gain has fallen 1 dB below its value at the lowest level.

    Each row starts with the input level and ends with the gain."""
    levels = np.array([row[0] for row in rows], dtype=float)
    gains = np.array([row[-1] for row in rows])
    drop = gains[0] - gains
    above = np.nonzero(drop >= 1.0)[0]
    if len(above) == 0:
        raise MeasureError(f"the gain falls {drop.max():.2f} dB by {levels[-1]:g} dBm, short of 1 dB")
    index = above[0]
    return float(np.interp(1.0, drop[index - 1:index + 1], levels[index - 1:index + 1]))


def write_csv(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def sweep_corner(runs, out, corner):
    """Model sweeps at one corner's fitted parameters, with the transistor figures of the same model bench run."""
    source = Path(runs) / corner
    directory = Path(out) / corner
    directory.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copy(source / "model_params.sp", directory / "model_params.sp")
    except OSError as error:
        raise MeasureError(f"no fitted parameters for {corner}: {error}") from None
    model.read_parameters(directory / "model_params.sp")
    model.simulate(model.join_deck(SWEEP_DECK, None, None), directory, "model_sweeps")

    results = {}
    for mode in model.MODES:
        frequency, gain = flatness(directory, mode)
        write_csv(Path(out) / f"gain_{corner}_{mode}.csv", ("frequency_hz", "gain_db"), zip(frequency, gain))
        band = band_intercepts(directory, mode)
        write_csv(Path(out) / f"iip3_band_{corner}_{mode}.csv", ("f1_hz", "f2_hz", "iip3_dbm"), band)
        levels = level_sweep(directory, mode)
        write_csv(Path(out) / f"iip3_levels_{corner}_{mode}.csv", ("pin_dbm", "fund_dbm", "im3_dbm"),
                  [row[:3] for row in levels])
        write_csv(Path(out) / f"compression_{corner}_{mode}.csv", ("pin_dbm", "gain_db"),
                  [(row[0], row[3]) for row in levels])
        intercepts = [row[2] for row in band]
        results[mode] = {
            "gain_min": gain.min(),
            "gain_max": gain.max(),
            "iip3_min": min(intercepts),
            "iip3_min_at": band[int(np.argmin(intercepts))][0],
            "iip3_max": max(intercepts),
            "p1db": compression_point(levels),
            "transistors": model.compare(source, mode),
        }
    return results


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def document(results, stamp):
    lines = [
        ".. generated by make sweeps (lna_measure/sweeps.py) from the model bench's fits; edit the generator",
        "",
        "Model sweeps",
        "============",
        "",
        f"Every figure below comes from the Verilog-A model (model/lna.va) at the parameters that the model bench of "
        f"signoff/lna.toml fitted to the extracted pair at mid-code, except the columns marked transistors, which are "
        f"the extracted pair's own figures from the same bench run. Run: ``make sweeps`` at {stamp}. The sweeps "
        f"take longer than CI allows on transistors, so only the model runs them.",
        "",
        "Full-band flatness",
        "------------------",
        "",
        "Gain from the input pins to the mixer load over 0.8 to 2.5 GHz. The high-gain limit is the gain_hg row "
        "of the specification (at least 14 dB, least over the band). The transistors' least gain is at mid-code, "
        "and the gain_hg row takes the least over every code, so it can lie lower.",
        "",
    ]
    rows = []
    for corner, modes in results.items():
        for mode, figures in modes.items():
            verdict = "n/a"
            if mode == "hg":
                verdict = "met" if figures["gain_min"] >= GAIN_HG_MIN_DB else "missed"
            rows.append((corner, mode.upper(), f"{figures['gain_min']:.2f}", f"{figures['gain_max']:.2f}",
                         f"{figures['gain_max'] - figures['gain_min']:.2f}",
                         f"{figures['transistors'][f'gain_{mode}_min_db']:.2f}", verdict))
    lines += table(("corner", "mode", "least (dB)", "greatest (dB)", "ripple (dB)", "transistors, least (dB)",
                    "gain_hg"), rows)
    lines += [
        "",
        "Two-tone intercept across the band",
        "----------------------------------",
        "",
        "Tone pairs 100 MHz apart from 0.8 to 2.5 GHz at -35 dBm available per tone, referred to the 100 ohm "
        "source. The cubic of the model acts on the pin voltage ahead of the poles, so across the band the "
        "intercept follows the input match and the gain's shape. The iip3_lg row of the specification asks for "
        "at least -8 dBm at 2.10 and 2.18 GHz; the model holds the transistors' intercept at 2.1 and 2.2 GHz "
        "by construction, and the last column gives the transistors' own figure there.",
        "",
    ]
    rows = []
    for corner, modes in results.items():
        for mode, figures in modes.items():
            verdict = "n/a"
            if mode == "lg":
                verdict = "met" if figures["iip3_min"] >= IIP3_LG_MIN_DBM else "missed"
            rows.append((corner, mode.upper(), f"{figures['iip3_min']:.1f} at {figures['iip3_min_at'] / 1e9:.1f} GHz",
                         f"{figures['iip3_max']:.1f}", f"{figures['transistors'][f'iip3_{mode}_dbm']:.1f}",
                         verdict))
    lines += table(("corner", "mode", "least IIP3 (dBm)", "greatest (dBm)", "transistors, 2.1 GHz (dBm)",
                    "-8 dBm"), rows)
    lines += [
        "",
        "Compression",
        "-----------",
        "",
        "Input level of available power from the 100 ohm source at which the one-tone gain at 2.1 GHz has fallen "
        "1 dB, from input levels of -40 to +16 dBm. A pure cubic folds over above its own intercept, so the model "
        "is not used beyond compression.",
        "",
    ]
    rows = [(corner, mode.upper(), f"{figures['p1db']:.1f}") for corner, modes in results.items()
            for mode, figures in modes.items()]
    lines += table(("corner", "mode", "input P1dB (dBm)"), rows)
    lines += [
        "",
        "Agreement at 1.5 GHz",
        "--------------------",
        "",
        "The model bench's own comparison at each corner: gain and spot noise figure at 1.5 GHz, model against "
        "transistors. The model_hg and model_lg rows hold the gain within 0.5 dB.",
        "",
    ]
    rows = []
    for corner, modes in results.items():
        for mode, figures in modes.items():
            compared = figures["transistors"]
            rows.append((corner, mode.upper(), f"{compared[f'gain_{mode}_15_db']:.2f}",
                         f"{compared[f'gain_{mode}_15_model_db']:.2f}", f"{compared[f'nf_{mode}_15_db']:.2f}",
                         f"{compared[f'nf_{mode}_15_model_db']:.2f}"))
    lines += table(("corner", "mode", "gain, transistors (dB)", "gain, model (dB)", "NF, transistors (dB)",
                    "NF, model (dB)"), rows)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.sweeps",
        description="Flatness, two-tone and compression sweeps of the model at every corner's fitted parameters.")
    parser.add_argument("--runs", required=True, help="folder of the model bench's runs, one folder per corner")
    parser.add_argument("--out", required=True, help="folder for the sweeps' runs and CSV tables")
    parser.add_argument("--doc", required=True, help="reStructuredText record to write")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    stamp = revision()
    results = {corner: sweep_corner(args.runs, args.out, corner) for corner in args.corners}
    Path(args.doc).write_text(document(results, stamp))
    print(f"wrote {args.doc} and the tables in {args.out}")


if __name__ == "__main__":
    run(main)
