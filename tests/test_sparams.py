import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_measure import sparams
from lna_measure.wrdata import MeasureError
from tables import write_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PORT_IMPEDANCE = 50.0
LINEAR_SWEEP = np.arange(1, 1001) * 10e6


def stamp(y, first, second, admittance):
    y[:, first, first] += admittance
    y[:, second, second] += admittance
    y[:, first, second] -= admittance
    y[:, second, first] -= admittance


def amplifier_admittance(frequency, r_in, c_in=0.0, r_cross=np.inf, r_out=400.0, gm=40e-3, c_feedback=0.0):
    """Nodal admittance of a balanced amplifier, pins in the order inp, inn, outp, outn."""
    omega = 2 * np.pi * frequency
    y = np.zeros((len(frequency), 4, 4), dtype=complex)
    for pin in (0, 1):
        y[:, pin, pin] += 1 / np.broadcast_to(r_in, frequency.shape) + 1j * omega * c_in
    for pin in (2, 3):
        y[:, pin, pin] += 1 / r_out
    stamp(y, 0, 1, 1 / r_cross)

    # cross-coupled feedback capacitors give the reverse path
    stamp(y, 0, 3, 1j * omega * c_feedback)
    stamp(y, 1, 2, 1j * omega * c_feedback)

    # inverting transconductor
    y[:, 2, 0] += gm / 2
    y[:, 2, 1] -= gm / 2
    y[:, 3, 0] -= gm / 2
    y[:, 3, 1] += gm / 2
    return y


def write_four_port(path, frequency, y):
    identity = np.eye(4)
    s = np.linalg.solve(identity + PORT_IMPEDANCE * y, identity - PORT_IMPEDANCE * y)
    columns = {"frequency": frequency}
    for row in range(4):
        for col in range(4):
            columns[f"S_{row + 1}_{col + 1}"] = s[:, row, col]
    return write_table(path, columns)


def loaded_differential_impedance(frequency, y, resistance=600.0, capacitance=100e-15):
    """Differential input impedance by nodal analysis with the load between outp and outn."""
    y = y.copy()
    stamp(y, 2, 3, 1 / resistance + 2j * np.pi * frequency * capacitance)
    v_in = np.array([0.5, -0.5])
    v_out = -np.linalg.solve(y[:, 2:, 2:], (y[:, 2:, :2] @ v_in)[..., None])[..., 0]
    current = y[:, 0, :2] @ v_in + np.einsum("fk,fk->f", y[:, 0, 2:], v_out)
    return 1 / current


def expected_s11_db(frequency, y):
    impedance = loaded_differential_impedance(frequency, y)
    return 20 * np.log10(abs((impedance - 100) / (impedance + 100)))


def expected_k(y):
    # differential voltage v+ - v-, differential current (i+ - i-) / 2
    drive = np.array([[0.5, 0], [-0.5, 0], [0, 0.5], [0, -0.5]])
    currents = y @ drive
    ydd = (currents[:, [0, 2], :] - currents[:, [1, 3], :]) / 2
    y11, y12, y21, y22 = ydd[:, 0, 0], ydd[:, 0, 1], ydd[:, 1, 0], ydd[:, 1, 1]
    return (2 * y11.real * y22.real - (y12 * y21).real) / abs(y12 * y21)


FEEDBACK_AMPLIFIER = dict(r_in=55.0, c_in=150e-15, r_cross=2000.0, r_out=400.0, gm=40e-3, c_feedback=8e-15)


def known_answer_errors(path):
    y = amplifier_admittance(LINEAR_SWEEP, **FEEDBACK_AMPLIFIER)
    band = (LINEAR_SWEEP >= 0.8e9) & (LINEAR_SWEEP <= 2.5e9)
    result = sparams.measure(path, "hg")
    return (result["s11_hg_db"] - expected_s11_db(LINEAR_SWEEP, y)[band].max(),
            result["k_hg_min"] / expected_k(y).min() - 1)


@pytest.fixture
def feedback_file(tmp_path):
    y = amplifier_admittance(LINEAR_SWEEP, **FEEDBACK_AMPLIFIER)
    return write_four_port(tmp_path / "sp_hg.txt", LINEAR_SWEEP, y)


def test_loaded_s11_and_k_match_nodal_analysis(feedback_file):
    s11_error, k_error = known_answer_errors(feedback_file)
    assert abs(s11_error) < 1e-4
    assert abs(k_error) < 1e-5


@pytest.mark.parametrize("fault", ["swapped pairs", "50 ohm reference", "common mode"])
def test_known_answer_catches_faults(feedback_file, monkeypatch, fault):
    if fault == "swapped pairs":
        monkeypatch.setattr(sparams, "DIFFERENTIAL_PORTS", sparams.DIFFERENTIAL_PORTS[::-1])
    elif fault == "50 ohm reference":
        monkeypatch.setattr(sparams, "DIFFERENTIAL_IMPEDANCE", 50.0)
    else:
        monkeypatch.setattr(sparams, "DIFFERENTIAL_PORTS", [2, 3])
    s11_error, k_error = known_answer_errors(feedback_file)
    assert abs(s11_error) > 0.1 or abs(k_error) > 1e-3


def test_mixed_mode_agrees_with_explicit_transform(feedback_file):
    # ports inp, inn, outp, outn; differential waves (a+ - a-) / sqrt 2 see 100 ohm
    network = sparams.read_four_port(feedback_file)
    transform = np.array([[1, -1, 0, 0], [0, 0, 1, -1]]) / np.sqrt(2)
    sdd = sparams.differential_two_port(network)
    np.testing.assert_allclose(sdd.z0, 100.0)
    np.testing.assert_allclose(sdd.s, transform @ network.s @ transform.T, atol=1e-12)


def test_load_reflection_of_mixer_model(feedback_file):
    network = sparams.read_four_port(feedback_file)
    load = sparams.mixer_load(network.frequency, 600.0, 100e-15)
    impedance = 600 / (1 + 2j * np.pi * network.f * 600 * 100e-15)
    np.testing.assert_allclose(load.s[:, 0, 0], (impedance - 100) / (impedance + 100), atol=1e-12)
    assert abs(load.s[0, 0, 0] - 5 / 7) < 1e-3


def test_termination_matches_closed_form(feedback_file):
    sdd = sparams.differential_two_port(sparams.read_four_port(feedback_file))
    load = sparams.mixer_load(sdd.frequency, 600.0, 100e-15)
    gamma = load.s[:, 0, 0]
    s = sdd.s
    expected = s[:, 0, 0] + s[:, 0, 1] * s[:, 1, 0] * gamma / (1 - s[:, 1, 1] * gamma)
    np.testing.assert_allclose(sparams.terminate_output(sdd, load).s[:, 0, 0], expected, atol=1e-12)


def test_shunt_rc_inputs_give_known_impedance(tmp_path):
    # 100 ohm per pin in parallel with half of the 200 ohm cross resistor is 50 ohm per half
    frequency = np.geomspace(10e6, 10e9, 301)
    y = amplifier_admittance(frequency, r_in=100.0, c_in=250e-15, r_cross=200.0, c_feedback=0.0)
    result = sparams.measure(write_four_port(tmp_path / "sp.txt", frequency, y), "lg")
    half = 1 / (1 / 50.0 + 2j * np.pi * 1.5e9 * 250e-15)
    assert result["zin_lg_ohm"] == pytest.approx(half.real, rel=1e-3)
    assert result["cin_lg_ff"] == pytest.approx(250.0, rel=1e-3)


def test_impedance_follows_the_load(feedback_file):
    frequency = np.array([1.5e9])
    y = amplifier_admittance(frequency, **FEEDBACK_AMPLIFIER)
    half = loaded_differential_impedance(frequency, y)[0] / 2
    result = sparams.measure(feedback_file, "hg")
    assert result["zin_hg_ohm"] == pytest.approx(half.real, rel=1e-5)
    assert result["cin_hg_ff"] == pytest.approx((1 / half).imag / (2 * np.pi * 1.5e9) * 1e15, rel=1e-4)


@pytest.mark.parametrize("slope, edge", [(4.0, 2.5e9), (-4.0, 0.8e9)])
def test_worst_s11_at_band_edge(tmp_path, slope, edge):
    # the match worsens monotonically across the sweep, so points outside the band are worse still
    r_in = 70.0 + slope * (LINEAR_SWEEP / 1e9 - 5)
    y = amplifier_admittance(LINEAR_SWEEP, r_in=r_in, c_feedback=1e-15)
    expected = expected_s11_db(LINEAR_SWEEP, y)
    edge_index = np.flatnonzero(np.isclose(LINEAR_SWEEP, edge))[0]
    other_index = np.flatnonzero(np.isclose(LINEAR_SWEEP, 3.3e9 - edge))[0]
    assert expected[edge_index] > expected[other_index] + 0.1
    assert expected.max() > expected[edge_index] + 0.3

    result = sparams.measure(write_four_port(tmp_path / "sp.txt", LINEAR_SWEEP, y), "hg")
    assert result["s11_hg_db"] == pytest.approx(expected[edge_index], abs=1e-4)


def test_mu_and_k_agree_on_stability(feedback_file):
    sdd = sparams.differential_two_port(sparams.read_four_port(feedback_file))
    k = sparams.rollett_k(sdd)
    s = sdd.s
    delta = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert np.array_equal(sparams.edwards_sinsky_mu(sdd) > 1, (k > 1) & (delta < 1))


@pytest.mark.parametrize("case, message", [
    ("sparams_missing_column.txt", "no column named S_4_3"),
    ("sparams_garbled_row.txt", "fields"),
])
def test_bad_four_port_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        sparams.measure(CASES / case, "hg")


def test_band_beyond_sweep_fails(feedback_file):
    with pytest.raises(MeasureError, match="not covered"):
        sparams.measure(feedback_file, "hg", band_high=12e9)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "lna_measure.sparams", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_only_figures(feedback_file):
    completed = run_cli(feedback_file, "--mode", "hg")
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines)
    assert [line.split()[0] for line in lines] == [
        "s11_hg_db", "k_hg_min", "mu_hg_min", "zin_hg_ohm", "cin_hg_ff"]


def test_cli_fails_on_missing_file(tmp_path):
    completed = run_cli(tmp_path / "absent.txt", "--mode", "lg")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "cannot read" in completed.stderr
