import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_measure import agreement
from lna_measure.wrdata import MeasureError
from tables import write_table
from test_noise import write_noise
from test_sparams import LINEAR_SWEEP, amplifier_admittance, expected_s11_db, write_four_port

ROOT = Path(__file__).parent.parent
GAIN_SWEEP = np.linspace(0.8e9, 2.5e9, 69)
NOISE_SWEEP = np.linspace(0.8e9, 2.5e9, 18)
BAND = (LINEAR_SWEEP >= 0.8e9) & (LINEAR_SWEEP <= 2.5e9)


def write_run(directory, least_gain, worst_code, r_in, nf_db):
    """ac, sp and noise files of one netlist: gain falling over the band, its least at worst_code."""
    for bench in ("ac", "sp", "noise"):
        (directory / bench).mkdir(parents=True)
    for code in range(8):
        edge = least_gain + (0 if code == worst_code else 0.4 + 0.1 * code)
        gain = edge + 4.0 * (2.5e9 - GAIN_SWEEP) / 1.7e9
        write_table(directory / "ac" / f"gain_hg_code{code}.txt", {"frequency": GAIN_SWEEP, "gain": gain})
    for mode, resistance in (("hg", r_in), ("lg", r_in + 20)):
        y = amplifier_admittance(LINEAR_SWEEP, resistance, c_in=150e-15)
        for code in agreement.MATCH_CODES:
            write_four_port(directory / "sp" / f"sp_{mode}_code{code}.txt", LINEAR_SWEEP, y)
    for code in range(8):
        write_noise(directory / "noise" / f"noise_code{code}.txt", NOISE_SWEEP,
                    np.full(len(NOISE_SWEEP), nf_db + 0.05 * (7 - code)))
    return directory


def worst_s11(r_in):
    return expected_s11_db(LINEAR_SWEEP, amplifier_admittance(LINEAR_SWEEP, r_in, c_in=150e-15))[BAND].max()


@pytest.fixture
def runs(tmp_path):
    reduced = write_run(tmp_path / "reduced", 12.00, 3, 55.0, 3.10)
    magic = write_run(tmp_path / "magic", 12.03, 0, 60.0, 3.14)
    return reduced, magic


def test_figures_of_one_netlist(runs):
    figures = agreement.figures(runs[0])
    assert figures["gain_hg_db"] == pytest.approx(12.00, abs=1e-6)
    assert figures["s11_hg_db"] == pytest.approx(worst_s11(55.0), abs=2e-3)
    assert figures["s11_lg_db"] == pytest.approx(worst_s11(75.0), abs=2e-3)
    assert figures["nf_hg_db"] == pytest.approx(3.10, abs=1e-6)


@pytest.mark.parametrize("order", ["reduced first", "magic first"])
def test_differences_in_both_orders(runs, order):
    first, second = runs if order == "reduced first" else runs[::-1]
    results = agreement.compare(agreement.figures(first), agreement.figures(second))
    assert results["gain_hg_diff_db"] == pytest.approx(0.03, abs=1e-6)
    assert results["nf_hg_diff_db"] == pytest.approx(0.04, abs=1e-6)
    assert results["s11_hg_diff_db"] == pytest.approx(abs(worst_s11(55.0) - worst_s11(60.0)), abs=2e-3)
    assert results["s11_hg_diff_db"] > 0.1
    expected_gain = 12.00 if order == "reduced first" else 12.03
    assert results["gain_hg_reduced_db"] == pytest.approx(expected_gain, abs=1e-6)


def test_least_gain_over_every_code(tmp_path):
    for worst_code in (0, 7):
        directory = write_run(tmp_path / f"worst{worst_code}", 11.5, worst_code, 50.0, 3.0)
        assert agreement.least_gain(directory / "ac") == pytest.approx(11.5, abs=1e-6)


def test_missing_code_fails(runs):
    (runs[1] / "ac" / "gain_hg_code7.txt").unlink()
    with pytest.raises(MeasureError, match="gain_hg_code7"):
        agreement.figures(runs[1])


def test_garbled_gain_fails(runs):
    path = runs[0] / "ac" / "gain_hg_code2.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        agreement.figures(runs[0])


def test_cli_prints_the_differences(runs):
    completed = subprocess.run([sys.executable, "-m", "lna_measure.agreement", str(runs[0]), str(runs[1])],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert "gain_hg_diff_db = 0.0300" in completed.stdout.splitlines()


def test_cli_fails_on_a_missing_folder(runs, tmp_path):
    completed = subprocess.run([sys.executable, "-m", "lna_measure.agreement", str(runs[0]),
                                str(tmp_path / "none")], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
