import argparse
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lna_measure import iip3
from lna_measure.wrdata import MeasureError, band_values, read_table, report, run, value_at

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECK = ROOT / "benches" / "model_blocks.sp"
CHECK_DECK = ROOT / "benches" / "model_check.sp"

MODES = ("hg", "lg")
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15
LOAD_RESISTANCE = 600.0
LOAD_CAPACITANCE = 100e-15
CHECK_FREQUENCY = 1.5e9
BAND = (0.8e9, 2.5e9)
FIT_BAND = (0.6e9, 3.5e9)
TONES = (2.1e9, 2.2e9)
TONE_PERIOD = 10e-9
TONE_SETTLE = 20e-9
TONE_EMF = 15.905e-3
PARAMETERS = ("gm", "fp1", "fp2", "fz", "rin", "cin", "rout", "cout", "c3", "nout")


def join_deck(body, header, netlist):
    """A runnable deck: the body's title, the corner's header and the cells, then the body without its own cells."""
    lines = Path(body).read_text().splitlines()
    if not lines:
        raise MeasureError(f"{body}: deck is empty")
    kept = [line for line in lines[1:] if not re.match(r"\s*\.include\s+cells/", line, re.IGNORECASE)]
    parts = [lines[0]]
    for path in (header, netlist):
        if path is not None:
            parts.append(Path(path).read_text())
    return "\n".join(parts + kept) + "\n"


def simulate(deck_text, directory, name):
    """Run ngspice in batch mode in directory and fail on any error that it reports."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({detail}), see {name}.log")


def half_load_admittance(frequency):
    """The mixer load seen by one output pin against the virtual ground between them."""
    return 2 / LOAD_RESISTANCE + 1j * 2 * np.pi * frequency * 2 * LOAD_CAPACITANCE


def shunt_at(frequency, admittance, at=CHECK_FREQUENCY, path="admittance"):
    """Resistance and capacitance of a parallel RC with the admittance found at one frequency."""
    value = value_at(frequency, admittance, at, path)
    if value.real <= 0:
        raise MeasureError(f"{path}: conductance {value.real:g} S at {at:g} Hz is not positive")
    return 1 / value.real, max(value.imag, 0.0) / (2 * np.pi * at)


def transconductance_shape(frequency, gm, fp1, fp2, fz):
    jf = 1j * frequency
    return gm * (1 + jf / fz) / ((1 + jf / fp1) * (1 + jf / fp2))


def fit_transconductance(frequency, target, band=FIT_BAND, path="transconductance"):
    """gm, two poles and a zero fitted to complex values, with relative error weighting."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 8:
        raise MeasureError(f"{path}: {inside.sum()} points inside {band[0]:g} to {band[1]:g} Hz, 8 are needed")
    frequency, target = frequency[inside], target[inside]
    scale = np.abs(target)

    def residual(x):
        error = (transconductance_shape(frequency, x[0], *np.exp(x[1:])) - target) / scale
        return np.concatenate([error.real, error.imag])

    low = target[0]
    gm0 = np.sign(low.real) * abs(low) if low.real != 0 else abs(low)
    best = None
    for first in (1e9, 3e9, 10e9):
        for ratio in (3.0, 10.0):
            start = [gm0, np.log(first), np.log(first * ratio), np.log(first * ratio * 3)]
            result = least_squares(residual, start, bounds=([-np.inf] + [np.log(1e8)] * 3, [np.inf] + [np.log(1e13)] * 3))
            if best is None or result.cost < best.cost:
                best = result
    gm, fp1, fp2, fz = best.x[0], *np.exp(best.x[1:])
    if fp1 > fp2:
        fp1, fp2 = fp2, fp1
    worst = np.max(np.abs(residual(best.x)))
    return {"gm": gm, "fp1": fp1, "fp2": fp2, "fz": fz, "fit_error": worst}


def cubic_from_intercept(iip3_dbm, input_transfer, source_impedance=2 * SOURCE_RESISTANCE):
    """Cubic coefficient on the differential pin voltage for an intercept referred to the source.

    input_transfer is the pin voltage per source EMF at the tones.
    """
    emf = np.sqrt(8 * source_impedance * 1e-3 * 10 ** (iip3_dbm / 10))
    pin = emf * abs(input_transfer)
    return 4 / (3 * pin ** 2)


def read_gain(path):
    table = read_table(path)
    frequency = table.scale
    differential = table.column("v(inp)") - table.column("v(inn)")
    output = table.column("v(outp)") - table.column("v(outn)")
    return table, frequency, differential, output


def block_fit(directory, mode):
    """Model parameters of one mode from the block runs of model_blocks.sp."""
    directory = Path(directory)
    gain_path = directory / f"model_gain_{mode}.txt"
    table, frequency, differential, output = read_gain(gain_path)
    omega = 2 * np.pi * frequency

    # input, pad removed
    current = (table.column("v(sp)") - table.column("v(inp)")) / SOURCE_RESISTANCE
    input_admittance = current / table.column("v(inp)") - 1j * omega * PAD_CAPACITANCE
    rin, cin = shunt_at(frequency, input_admittance, path=str(gain_path))

    # output, load removed
    zout_path = directory / f"model_zout_{mode}.txt"
    zout = read_table(zout_path)
    if not np.allclose(zout.scale, frequency):
        raise MeasureError(f"{zout_path}: frequencies differ from {gain_path}")
    half = (zout.column("v(outp)") - zout.column("v(outn)")) / 2
    output_admittance = 1 / half - half_load_admittance(frequency)
    rout, cout = shunt_at(frequency, output_admittance, path=str(zout_path))
    half_impedance = 1 / (1 / rout + 1j * omega * cout + half_load_admittance(frequency))

    # transconductance with its poles
    gain = output / differential
    shape = fit_transconductance(frequency, gain / half_impedance, path=str(gain_path))

    # output noise of the circuit alone at the check frequency
    noise_path = directory / f"model_noise_{mode}.txt"
    noise = read_table(noise_path)
    density = value_at(noise.scale, noise.real("onoise_spectrum") ** 2, CHECK_FREQUENCY, str(noise_path))
    check_impedance = value_at(frequency, half_impedance, CHECK_FREQUENCY, str(gain_path))
    nout = density / (2 * abs(check_impedance) ** 2)

    # cubic from the two-tone intercept
    intercept = tone_intercept(directory, "model_", mode)
    input_transfer = value_at(frequency, differential, np.mean(TONES), str(gain_path))
    c3 = cubic_from_intercept(intercept, input_transfer)

    parameters = {"gm": shape["gm"], "fp1": shape["fp1"], "fp2": shape["fp2"], "fz": shape["fz"], "rin": rin,
                  "cin": cin, "rout": rout, "cout": cout, "c3": c3, "nout": nout}
    figures = {"intercept": intercept, "fit_error": shape["fit_error"]}
    return parameters, figures


def write_parameters(path, parameters):
    """parameters[mode][name] as .param lines and the model card that every model deck includes."""
    lines = []
    for mode in MODES:
        values = " ".join(f"{name}_{mode}={parameters[mode][name]:.6e}" for name in PARAMETERS)
        lines.append(f".param {values}")
    lines.append(".model lna_card lna_model hg={hgsel}")
    for mode in MODES:
        lines.append("+ " + " ".join(f"{name}_{mode}={{{name}_{mode}}}" for name in PARAMETERS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {mode: {} for mode in MODES}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for name, mode, value in re.findall(r"(\w+)_(hg|lg)=([-+.\deE]+)", text):
        parameters[mode][name] = float(value)
    for mode in MODES:
        missing = [name for name in PARAMETERS if name not in parameters[mode]]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)} for {mode}")
    return parameters


def gain_db(frequency, differential, output, at, path):
    return 20 * np.log10(abs(value_at(frequency, output / differential, at, path)))


def band_minimum_db(frequency, differential, output, path):
    return band_values(frequency, 20 * np.log10(np.abs(output / differential)), *BAND, path).min()


def noise_figure_db(directory, prefix, mode, at=CHECK_FREQUENCY):
    """Spot noise figure from the circuit's own output noise and the gain from the source EMF of 1 V."""
    directory = Path(directory)
    _, frequency, _, output = read_gain(directory / f"{prefix}gain_{mode}.txt")
    noise_path = directory / f"{prefix}noise_{mode}.txt"
    noise = read_table(noise_path)
    own = value_at(noise.scale, noise.real("onoise_spectrum") ** 2, at, str(noise_path))
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * 2 * SOURCE_RESISTANCE * abs(value_at(frequency, output, at, ""))**2
    return 10 * np.log10(1 + own / source)


def tone_intercept(directory, prefix, mode):
    tone = iip3.two_tone(Path(directory) / f"{prefix}tone_{mode}.txt", TONE_EMF, TONE_SETTLE, TONES, TONE_PERIOD)
    return iip3.intercept(tone)


def compare(directory, mode):
    """Model against transistors: gain at the check frequency, least gain over the band, spot NF and IIP3."""
    directory = Path(directory)
    results = {}
    curves = {}
    for view, prefix in (("transistors", "model_"), ("model", "model_check_")):
        path = directory / f"{prefix}gain_{mode}.txt"
        _, frequency, differential, output = read_gain(path)
        curves[view] = (gain_db(frequency, differential, output, CHECK_FREQUENCY, str(path)),
                        band_minimum_db(frequency, differential, output, str(path)),
                        noise_figure_db(directory, prefix, mode), tone_intercept(directory, prefix, mode))
    transistors, model = curves["transistors"], curves["model"]
    results[f"err_{mode}_db"] = abs(model[0] - transistors[0])
    results[f"gain_{mode}_15_db"] = transistors[0]
    results[f"gain_{mode}_15_model_db"] = model[0]
    results[f"gain_{mode}_min_db"] = transistors[1]
    results[f"gain_{mode}_min_model_db"] = model[1]
    results[f"nf_{mode}_15_db"] = transistors[2]
    results[f"nf_{mode}_15_model_db"] = model[2]
    results[f"iip3_{mode}_dbm"] = transistors[3]
    results[f"iip3_{mode}_model_dbm"] = model[3]
    return results


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.model",
        description="Fit the Verilog-A model to block runs of the pair at one corner, then run it against them.")
    parser.add_argument("--header", required=True, help="corner header (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", required=True, help="cells to simulate (SIGNOFF_NETLIST)")
    parser.add_argument("--directory", required=True, help="run folder (SIGNOFF_DIR)")
    parser.add_argument("--fit-only", action="store_true", help="stop after writing model_params.sp")
    args = parser.parse_args()

    simulate(join_deck(BLOCK_DECK, args.header, args.netlist), args.directory, "model_blocks")
    parameters, figures = {}, {}
    for mode in MODES:
        parameters[mode], figures[mode] = block_fit(args.directory, mode)
    write_parameters(Path(args.directory) / "model_params.sp", parameters)

    results = {}
    for mode in MODES:
        p = parameters[mode]
        results.update({
            f"gm_{mode}_ms": p["gm"] * 1e3,
            f"fp1_{mode}_ghz": p["fp1"] / 1e9,
            f"fp2_{mode}_ghz": p["fp2"] / 1e9,
            f"fz_{mode}_ghz": p["fz"] / 1e9,
            f"rin_{mode}_ohm": p["rin"],
            f"cin_{mode}_ff": p["cin"] * 1e15,
            f"rout_{mode}_ohm": p["rout"],
            f"cout_{mode}_ff": p["cout"] * 1e15,
            f"c3_{mode}_per_v2": p["c3"],
            f"nout_{mode}_pa2_per_hz": p["nout"] * 1e24,
            f"fit_error_{mode}": figures[mode]["fit_error"],
        })
    if not args.fit_only:
        # the cubic acts ahead of the poles, so one run of the model corrects it to the transistors' intercept
        simulate(join_deck(CHECK_DECK, None, None), args.directory, "model_check")
        for mode in MODES:
            first = tone_intercept(args.directory, "model_check_", mode)
            parameters[mode]["c3"] *= 10 ** ((first - figures[mode]["intercept"]) / 10)
            results[f"c3_{mode}_per_v2"] = parameters[mode]["c3"]
        write_parameters(Path(args.directory) / "model_params.sp", parameters)
        simulate(join_deck(CHECK_DECK, None, None), args.directory, "model_check")
        for mode in MODES:
            results.update(compare(args.directory, mode))
    report(results)


if __name__ == "__main__":
    run(main)
