import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_measure import noise
from lna_measure.wrdata import MeasureError, read_table
from tables import write_raw, write_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SWEEP = np.linspace(0.1e9, 5e9, 50)


def write_noise(path, frequency, nf_db, rsp=1.1e-9, rsn=1.3e-9):
    rsp = np.full(len(frequency), rsp)
    rsn = np.full(len(frequency), rsn)
    total = np.sqrt(10 ** (np.asarray(nf_db) / 10) * (rsp ** 2 + rsn ** 2))
    return write_table(path, {"frequency": frequency, "onoise_spectrum": total,
                              "onoise_rsp": rsp, "onoise_rsn": rsn})


def test_total_twice_the_source_power_is_3_db(tmp_path):
    rsp, rsn = 1e-9, 2e-9
    total = np.full(len(SWEEP), np.sqrt(2 * (rsp ** 2 + rsn ** 2)))
    path = write_table(tmp_path / "nf.txt", {"frequency": SWEEP, "onoise_spectrum": total,
                                             "onoise_rsp": np.full(len(SWEEP), rsp),
                                             "onoise_rsn": np.full(len(SWEEP), rsn)})
    assert noise.worst_noise_figure(path) == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert f"{noise.worst_noise_figure(path):.2f}" == "3.01"


@pytest.mark.parametrize("slope, edge", [(0.5, 2.5e9), (-0.5, 0.8e9)])
def test_worst_noise_figure_at_band_edge(tmp_path, slope, edge):
    # out of band the figure is worse still, and must not be picked up
    nf_db = 3.0 + slope * (SWEEP / 1e9 - 2.5)
    path = write_noise(tmp_path / "nf.txt", SWEEP, nf_db)
    assert noise.worst_noise_figure(path) == pytest.approx(3.0 + slope * (edge / 1e9 - 2.5), abs=1e-6)


def test_band_edges_between_sweep_points(tmp_path):
    frequency = np.array([0.5e9, 1.0e9, 2.0e9, 3.0e9])
    path = write_noise(tmp_path / "nf.txt", frequency, [5.0, 2.0, 2.5, 6.0])
    assert noise.worst_noise_figure(path) == pytest.approx(4.25, abs=1e-6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_best_code(tmp_path, order):
    worst = 2.0 + 0.1 * np.arange(8)
    if order == "falling":
        worst = worst[::-1]
    paths = []
    for code, value in enumerate(worst):
        # bowl that reaches its worst value at both band edges
        nf_db = value - 0.3 * np.cos(2 * np.pi * (SWEEP - 1.65e9) / 3.4e9)
        paths.append(write_noise(tmp_path / f"nf_code{code}.txt", SWEEP, nf_db))
    results = noise.trim_sweep(paths)
    for code in range(8):
        assert results[f"nf_code{code}_db"] == pytest.approx(worst[code], abs=1e-6)
    assert results["best_code"] == (0 if order == "rising" else 7)
    assert results["nf_hg_db"] == pytest.approx(min(results[f"nf_code{code}_db"] for code in range(8)))


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_nan.txt", "not finite"),
    ("absent.txt", "cannot read"),
])
def test_bad_noise_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        noise.worst_noise_figure(CASES / case)


def test_missing_source_column_fails(tmp_path):
    path = write_table(tmp_path / "nf.txt", {"frequency": SWEEP, "onoise_spectrum": np.ones(len(SWEEP)),
                                             "onoise_rsp": np.ones(len(SWEEP))})
    with pytest.raises(MeasureError, match="onoise_rsn"):
        noise.worst_noise_figure(path)


def test_device_shares():
    shares = noise.device_shares(CASES / "noise_contributions.txt")
    assert list(shares) == [
        "share_n_xdut_x1_xm1_nsg13_lv_nmos", "share_rsp", "share_rsn",
        "share_n_xdut_x1_xm2_nsg13_lv_nmos", "share_r_xdut_rf"]
    assert list(shares.values()) == pytest.approx([35, 20, 20, 15, 10], abs=1e-5)


def test_shares_that_miss_a_device_fail(tmp_path):
    table = read_table(CASES / "noise_contributions.txt")
    columns = {name: table.column(name) for name in table.names if name != "onoise_rsn"}
    path = write_table(tmp_path / "contributions.txt", columns)
    with pytest.raises(MeasureError, match="add up to 80.00 %"):
        noise.device_shares(path)


def test_shares_need_one_frequency(tmp_path):
    path = write_noise(tmp_path / "nf.txt", SWEEP, np.full(len(SWEEP), 3.0))
    with pytest.raises(MeasureError, match="one frequency"):
        noise.device_shares(path)


def test_shares_from_rawfile_match_the_table():
    # per-source names with spaces and repeats are skipped, as the _thermal columns are
    from_raw = noise.device_shares(CASES / "noise_contributions.raw")
    assert list(from_raw) == [
        "share_n_xdut_x1_xm1_nsg13_lv_nmos", "share_rsn", "share_rsp",
        "share_n_xdut_x1_xm2_nsg13_lv_nmos", "share_n_xdut_x1_xrf_nr1"]
    assert list(from_raw.values()) == pytest.approx([35, 20, 20, 15, 10], abs=1e-5)


def write_contributions(path, silent_device):
    table = read_table(CASES / "noise_contributions.raw")
    names = [name for name in table.names if name not in table.repeated]
    values = [table.real(name)[0] for name in names]
    names.insert(-1, "onoise_" + silent_device)
    values.insert(-1, 0.0)
    return write_raw(path, names, [values])


def test_noisy_devices_pass():
    noise.check_noisy(CASES / "noise_contributions.raw", ["*.nr1", "n.xdut.x1.xm?.*", "rs[pn]"])


def test_silent_resistor_fails(tmp_path):
    path = write_contributions(tmp_path / "contributions.raw", "n.xdut.x1.xrb.nr1")
    assert noise.device_shares(path)["share_n_xdut_x1_xrb_nr1"] == 0
    with pytest.raises(MeasureError, match="1 of 2 devices matching [*].nr1 give no noise: n.xdut.x1.xrb.nr1"):
        noise.check_noisy(path, ["*.nr1"])


def test_noisy_pattern_without_device_fails():
    with pytest.raises(MeasureError, match="no device matches [*].rhigh"):
        noise.check_noisy(CASES / "noise_contributions.raw", ["*.rhigh"])


def write_source_case(path, kelvin, gain=3.0, amplifier=2e-9):
    # the floating source is in series with both resistors, so each one's noise sees the source's
    # own transfer, which is onoise_spectrum / inoise_spectrum
    resistor = np.full(len(SWEEP), np.sqrt(4 * noise.BOLTZMANN * kelvin * 50) * gain)
    total = np.sqrt(2 * resistor ** 2 + amplifier ** 2)
    return write_table(path, {"frequency": SWEEP, "onoise_spectrum": total, "inoise_spectrum": total / gain,
                              "onoise_rsp": resistor, "onoise_rsn": resistor})


def test_source_temperature_of_known_case(tmp_path):
    table = read_table(write_source_case(tmp_path / "nf.txt", 290.0))
    for kelvin in noise.source_temperatures(table).values():
        assert kelvin == pytest.approx(np.full(len(SWEEP), 290.0), rel=1e-6)


def test_source_at_the_corner_temperature_fails(tmp_path):
    path = write_source_case(tmp_path / "nf.txt", 363.15)
    assert noise.worst_noise_figure(path) > 0
    with pytest.raises(MeasureError, match="rsp sits 73.15 K away from 290 K"):
        noise.worst_noise_figure(path, source_temperature=290)


def test_source_check_needs_input_noise(tmp_path):
    path = write_noise(tmp_path / "nf.txt", SWEEP, np.full(len(SWEEP), 3.0))
    with pytest.raises(MeasureError, match="no column named inoise_spectrum"):
        noise.worst_noise_figure(path, source_temperature=290)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "lna_measure.noise", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_pattern(tmp_path):
    for code in range(8):
        write_noise(tmp_path / f"noise_code{code}.txt", SWEEP, np.full(len(SWEEP), 4.0 - 0.25 * abs(code - 5)))
    completed = run_cli("--pattern", tmp_path / "noise_code{code}.txt")
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines)
    assert lines[-3:] == ["nf_code7_db = 3.5000", "nf_hg_db = 2.7500", "best_code = 0"]


def test_cli_contributions():
    completed = run_cli("--contributions", CASES / "noise_contributions.txt")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines()[0] == "share_n_xdut_x1_xm1_nsg13_lv_nmos = 35.0000"


def test_cli_fails_on_missing_code(tmp_path):
    for code in range(7):
        write_noise(tmp_path / f"noise_code{code}.txt", SWEEP, np.full(len(SWEEP), 3.0))
    completed = run_cli("--pattern", tmp_path / "noise_code{code}.txt")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "noise_code7.txt" in completed.stderr


def test_cli_top_and_noisy():
    completed = run_cli("--contributions", CASES / "noise_contributions.raw", "--top", 2, "--noisy", "*.nr1")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines() == ["share_n_xdut_x1_xm1_nsg13_lv_nmos = 35.0000", "share_rsn = 20.0000"]


def test_cli_fails_on_silent_device(tmp_path):
    path = write_contributions(tmp_path / "contributions.raw", "n.xdut.x1.xrb.nr1")
    completed = run_cli("--contributions", path, "--noisy", "*.nr1")
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "xrb.nr1" in completed.stderr


def test_cli_source_temperature(tmp_path):
    for code in range(8):
        write_source_case(tmp_path / f"noise_code{code}.txt", 290.0 if code != 6 else 300.15)
    pattern = tmp_path / "noise_code{code}.txt"
    completed = run_cli("--pattern", pattern)
    assert completed.returncode == 0, completed.stderr
    completed = run_cli("--pattern", pattern, "--source-temperature", 290)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "noise_code6.txt: rsp sits 10.15 K away" in completed.stderr
