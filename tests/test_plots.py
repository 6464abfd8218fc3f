import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

from lna_measure.wrdata import MeasureError
from tables import write_table
from test_sparams import amplifier_admittance, write_four_port

ROOT = Path(__file__).parent.parent
SWEEPS = Path(__file__).parent / "cases" / "sweeps"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

# the sample sweeps follow a memoryless cubic: with u^2 = 10^((pin - IIP3) / 10) the fundamental is
# pin + G + 20 log |1 - 3 u^2| and IM3 is 3 pin - 2 IIP3 + G
SAMPLES = {"lg": (2.0, 6.0), "hg": (12.0, -4.0)}


def cubic(pin, gain, iip3):
    squared = 10 ** ((pin - iip3) / 10)
    return pin + gain + 20 * np.log10(1 - 3 * squared), 3 * pin - 2 * iip3 + gain


@pytest.mark.parametrize("mode", ["lg", "hg"])
def test_sample_sweeps_follow_the_cubic(mode):
    data = plots.read_csv(SWEEPS / f"iip3_levels_tt_{mode}.csv", plots.LEVEL_COLUMNS)
    fund, im3 = cubic(data["pin_dbm"], *SAMPLES[mode])
    np.testing.assert_allclose(data["fund_dbm"], fund, atol=1e-3)
    np.testing.assert_allclose(data["im3_dbm"], im3, atol=1e-3)


@pytest.mark.parametrize("mode", ["lg", "hg"])
def test_intercept_of_the_cubic(mode):
    data = plots.read_csv(SWEEPS / f"iip3_levels_tt_{mode}.csv", plots.LEVEL_COLUMNS)
    iip3, gain, _ = plots.intercept(data["pin_dbm"], data["fund_dbm"], data["im3_dbm"])
    assert iip3 == pytest.approx(SAMPLES[mode][1], abs=0.02)
    assert gain == pytest.approx(SAMPLES[mode][0], abs=0.02)


def test_intercept_moves_with_the_im3_level():
    pin = np.arange(-40.0, -10.0, 2.0)
    for iip3 in (-2.0, 8.0):
        fund, im3 = cubic(pin, 5.0, iip3)
        assert plots.intercept(pin, fund, im3)[0] == pytest.approx(iip3, abs=0.02)


def test_swapped_columns_fail():
    data = plots.read_csv(SWEEPS / "iip3_levels_tt_lg.csv", plots.LEVEL_COLUMNS)
    with pytest.raises(MeasureError, match="fund_dbm rises 3.00 dB/dB"):
        plots.intercept(data["pin_dbm"], data["im3_dbm"], data["fund_dbm"])


def test_falling_levels_fail():
    data = plots.read_csv(SWEEPS / "iip3_levels_tt_lg.csv", plots.LEVEL_COLUMNS)
    with pytest.raises(MeasureError, match="do not rise"):
        plots.intercept(data["pin_dbm"][::-1], data["fund_dbm"][::-1], data["im3_dbm"][::-1])


def test_missing_sweep_names_make_sweeps(tmp_path):
    with pytest.raises(MeasureError, match="iip3_band_tt_hg.csv is missing: make sweeps writes it"):
        plots.read_csv(tmp_path / "iip3_band_tt_hg.csv", plots.BAND_COLUMNS)


@pytest.mark.parametrize("text, message", [
    ("f1_hz,f2_hz\n1e9,1.08e9\n2e9,2.08e9\n", "header must be"),
    ("f1_hz,f2_hz,iip3_dbm\n1e9,1.08e9,3\n2e9,2.08e9,x\n", ":3: field is not a number"),
    ("f1_hz,f2_hz,iip3_dbm\n1e9,1.08e9,3\n2e9,2.08e9,nan\n", ":3: 3 finite numbers"),
    ("f1_hz,f2_hz,iip3_dbm\n1e9,1.08e9,3\n", "fewer than two"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "iip3_band_tt_lg.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        plots.read_csv(path, plots.BAND_COLUMNS)


def write_runs(folder):
    """ac, noise and sp tables of every corner; code 6 has the least noise at ss_hot, code 1 elsewhere."""
    gain_frequency = np.linspace(0.8e9, 2.5e9, 18)
    sp_frequency = np.geomspace(10e6, 10e9, 61)
    four_port = amplifier_admittance(sp_frequency, r_in=55.0, c_in=150e-15, r_cross=2000.0, c_feedback=8e-15)
    for corner in plots.CORNERS:
        ac, noise_folder, sp = (folder / bench / corner for bench in ("ac", "noise", "sp"))
        for path in (ac, noise_folder, sp):
            path.mkdir(parents=True)
        for mode, gain in (("hg", 15.0), ("lg", 5.0)):
            write_table(ac / f"gain_{mode}_code4.txt", {"frequency": gain_frequency, "gain": gain + 0 * gain_frequency})
            write_four_port(sp / f"sp_{mode}_code4.txt", sp_frequency, four_port)
        best = 6 if corner == "ss_hot" else 1
        for code in range(8):
            source = np.full(gain_frequency.shape, math.sqrt(4 * 1.380649e-23 * 290 * 50))
            total = source * math.sqrt(2) * (1.5 + 0.1 * abs(code - best))
            write_table(noise_folder / f"noise_code{code}.txt", {
                "frequency": gain_frequency, "onoise_spectrum": total, "inoise_spectrum": total,
                "onoise_rsp": source, "onoise_rsn": source})
    return folder


def test_every_plot_is_small_and_stamped(tmp_path):
    runs = write_runs(tmp_path / "runs")
    layout = tmp_path / "lna_layout.png"
    shutil.copy(ROOT / "doc" / "lna_layout.png", layout)
    written = [plots.plot_gain(runs, tmp_path), plots.plot_noise_figure(runs, tmp_path),
               plots.plot_s11(runs, tmp_path), plots.plot_iip3_levels(SWEEPS, tmp_path),
               plots.plot_iip3_band(SWEEPS, tmp_path)]
    for path in written:
        image = Image.open(path)
        assert image.size == (640, 400)
        assert path.stat().st_size < 100_000
        assert image.text["Comment"] == "Generated by make plots"
        assert "Software" not in image.text

    pixels = np.asarray(Image.open(layout))
    plots.stamp_layout(layout)
    plots.stamp_layout(layout)
    stamped = Image.open(layout)
    assert stamped.text["Comment"].startswith("Generated by make plots, through make layout-png")
    assert np.array_equal(np.asarray(stamped), pixels)
    assert layout.read_bytes().count(b"tEXtComment") == 1


def test_trimmed_curve_is_the_best_code(tmp_path, monkeypatch):
    runs = write_runs(tmp_path / "runs")
    labels = []
    original = plots.plt.Axes.plot

    def record(axis, *arguments, label=None, **keywords):
        labels.append(label)
        return original(axis, *arguments, label=label, **keywords)

    monkeypatch.setattr(plots.plt.Axes, "plot", record)
    plots.plot_noise_figure(runs, tmp_path)
    assert "ss_hot code 6 (trimmed)" in labels
    assert "ff_cold code 1 (trimmed)" in labels
    assert "tt code 4" in labels


def test_missing_corner_fails(tmp_path):
    runs = write_runs(tmp_path / "runs")
    shutil.rmtree(runs / "sp" / "ff_cold")
    with pytest.raises(MeasureError, match="sp bench did not run at ff_cold"):
        plots.plot_s11(runs, tmp_path)


def test_main_stops_before_plotting_without_sweeps(tmp_path, monkeypatch):
    sweeps = tmp_path / "sweeps"
    sweeps.mkdir()
    for path in SWEEPS.glob("*.csv"):
        shutil.copy(path, sweeps)
    (sweeps / "iip3_levels_tt_hg.csv").unlink()
    monkeypatch.setattr("sys.argv", ["plots.py", str(tmp_path / "runs"), str(sweeps), "--out", str(tmp_path)])
    with pytest.raises(MeasureError, match="iip3_levels_tt_hg.csv is missing"):
        plots.main()
    assert not list(tmp_path.glob("*.png"))
