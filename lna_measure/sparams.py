import argparse

import numpy as np
import skrf

from lna_measure.wrdata import MeasureError, band_values, check_increasing, read_table, report, run, value_at

BAND_LOW = 0.8e9
BAND_HIGH = 2.5e9
LOAD_RESISTANCE = 600.0
LOAD_CAPACITANCE = 100e-15
ZIN_FREQUENCY = 1.5e9
PORT_IMPEDANCE = 50.0
DIFFERENTIAL_IMPEDANCE = 2 * PORT_IMPEDANCE
PORT_NAMES = ["inp", "inn", "outp", "outn"]

# se2gmm pairs ports 1, 2 and 3, 4 and puts the differential modes first
DIFFERENTIAL_PORTS = [0, 1]


def four_port(frequency, s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_IMPEDANCE)
    network.port_names = list(PORT_NAMES)
    return network


def read_four_port(path):
    table = read_table(path)
    frequency = table.scale
    check_increasing(frequency, path)
    s = np.empty((len(frequency), 4, 4), dtype=complex)
    for row in range(4):
        for col in range(4):
            s[:, row, col] = table.column(f"S_{row + 1}_{col + 1}")
    return four_port(frequency, s)


def differential_two_port(network):
    """Differential-mode block of the mixed-mode network, DIFFERENTIAL_IMPEDANCE on both ports."""
    mixed = network.copy()
    common_impedance = PORT_IMPEDANCE / 2
    mixed.se2gmm(p=2, z0_mm=np.array([DIFFERENTIAL_IMPEDANCE] * 2 + [common_impedance] * 2))
    sdd = skrf.subnetwork(mixed, DIFFERENTIAL_PORTS)
    sdd.port_names = ["in", "out"]
    return sdd


def mixer_load(frequency, resistance, capacitance):
    impedance = resistance / (1 + 2j * np.pi * frequency.f * resistance * capacitance)
    return skrf.Network.from_z(impedance[:, None, None], frequency=frequency, z0=DIFFERENTIAL_IMPEDANCE)


def terminate_output(sdd, load):
    """One-port seen at the input with the load on the output."""
    return skrf.connect(sdd, 1, load, 0)


def rollett_k(sdd):
    with np.errstate(divide="ignore"):
        return sdd.stability


# scikit-rf has no mu, so it is computed here
def edwards_sinsky_mu(sdd):
    s = sdd.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def loaded_input(network, load_resistance=LOAD_RESISTANCE, load_capacitance=LOAD_CAPACITANCE):
    sdd = differential_two_port(network)
    loaded = terminate_output(sdd, mixer_load(network.frequency, load_resistance, load_capacitance))
    return sdd, loaded


def measure(path, mode, band_low=BAND_LOW, band_high=BAND_HIGH, load_resistance=LOAD_RESISTANCE,
            load_capacitance=LOAD_CAPACITANCE, zin_frequency=ZIN_FREQUENCY):
    network = read_four_port(path)
    frequency = network.f
    sdd, loaded = loaded_input(network, load_resistance, load_capacitance)
    gamma_in = loaded.s[:, 0, 0]

    s11_db = 20 * np.log10(np.maximum(abs(gamma_in), 1e-15))
    worst_s11 = band_values(frequency, s11_db, band_low, band_high, path).max()

    with np.errstate(divide="ignore", invalid="ignore"):
        half_impedance = loaded.z[:, 0, 0] / 2
    zin = value_at(frequency, half_impedance, zin_frequency, path)
    if zin == 0:
        raise MeasureError(f"{path}: input is shorted at {zin_frequency:g} Hz")
    cin = (1 / zin).imag / (2 * np.pi * zin_frequency)

    return {
        f"s11_{mode}_db": worst_s11,
        f"k_{mode}_min": rollett_k(sdd).min(),
        f"mu_{mode}_min": edwards_sinsky_mu(sdd).min(),
        f"zin_{mode}_ohm": zin.real,
        f"cin_{mode}_ff": cin * 1e15,
    }


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m lna_measure.sparams",
        description="Differential S11 into the mixer load, stability and input impedance from a 4-port sweep.")
    parser.add_argument("file", help="wrdata table with S_i_j for i, j in 1..4 (ports inp, inn, outp, outn)")
    parser.add_argument("--mode", required=True, choices=["hg", "lg"], help="gain mode used in the printed names")
    parser.add_argument("--band-low", type=float, default=BAND_LOW, help="Hz")
    parser.add_argument("--band-high", type=float, default=BAND_HIGH, help="Hz")
    parser.add_argument("--load-resistance", type=float, default=LOAD_RESISTANCE, help="differential, ohm")
    parser.add_argument("--load-capacitance", type=float, default=LOAD_CAPACITANCE, help="differential, F")
    parser.add_argument("--zin-frequency", type=float, default=ZIN_FREQUENCY, help="Hz")
    args = parser.parse_args()
    report(measure(args.file, args.mode, args.band_low, args.band_high, args.load_resistance,
                   args.load_capacitance, args.zin_frequency))


if __name__ == "__main__":
    run(main)
