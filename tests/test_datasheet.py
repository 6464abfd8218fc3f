import importlib.util
import math
from pathlib import Path

import pytest

from lna_measure.wrdata import MeasureError

ROOT = Path(__file__).parent.parent

specification = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SAMPLES = tuple(f"tt_sample_{index}" for index in range(1, 11))


def ac_log(offset):
    lines = ["inp_dc_v = 0.567"]
    for mode, base in (("hg", 15.0), ("lg", 5.0)):
        for code in range(8):
            lines.append(f"gmin                =  {base - 2 + 0.1 * code + offset:e} at=  2.500000e+09")
            lines.append(f"g15                 =  {base + 0.1 * code + offset:e}")
    return lines + ["gain_hg_db = 1", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]


def write_run(spec, best=5):
    logs = {
        "ac": lambda offset: ac_log(offset),
        "sp": lambda offset: [f"{name} = {value + offset}" for code in (0, 4, 7)
                              for name, value in (("s11_hg_db", -10.0 - code), ("k_hg_min", 3.0 + code),
                                                  ("s11_lg_db", -8.0 - code), ("k_lg_min", 12.0 + code))],
        "noise": lambda offset: [f"nf_code{code}_db = {3.0 + abs(code - best) / 10 + offset}" for code in range(8)]
        + [f"nf_hg_db = {3.0 + offset}", f"best_code = {best}"],
        "iip3": lambda offset: [f"iip3_lg_dbm = {6.0 + code / 10 + offset}" for code in (0, 4, 7)],
        "power": lambda offset: ["power_mid_mw = 27", "power_code7_mw = 28.6", "power_hg_mw = 28.6"],
        "tran": lambda offset: [f"gain_hg_db = {15.3 + offset}", "settle_us = 18.5"],
        "loop": lambda offset: [f"pm_hg_deg = {58 + offset}", "pm_servo_deg = 68"],
        "op": lambda offset: ["margin_min_mv = 63", "out_dc_v = 0.609"]
        + [f"idd_{mode}_code{code}_ma = {20 + code / 10 + (mode == 'lg')}" for mode in ("hg", "lg") for code in (4, 7)],
        "model": lambda offset: ["err_hg_db = 0.05", "err_lg_db = 0.04", "iip3_hg_dbm = -2.1", "nf_lg_15_db = 7.9"],
        "trim": lambda offset: [f"trim_code_{mode} = {best}" for mode in ("hg", "lg")]
        + [f"trim_nf_{mode}_db = 3.1" for mode in ("hg", "lg")],
    }
    for bench, lines in logs.items():
        for index, where in enumerate(CORNERS + SAMPLES):
            directory = spec / bench / where
            directory.mkdir(parents=True)
            name = "command.log" if bench in ("model", "trim") else "run.log"
            (directory / name).write_text("\n".join(lines(index / 100)) + "\n")
    rows = datasheet.limits([ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "lna.toml"])
    places = list(CORNERS) + [f"tt sample {index}" for index in range(1, 11)]
    values = [f"{row['name']},{place},{61.5 if row['name'] == 'headroom' else 1},mV,configured"
              for row in rows for place in places]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    table += [f"| {row['about'].replace('|', chr(92) + '|')} | x | 1 | dB | tt | 0 | 1 | met |" for row in rows]
    (spec / "table.md").write_text("\n".join(table) + "\n")


def drop(level, p1db):
    """0.5 dB per dB over the 2 dB below p1db, then 2 dB per dB."""
    if level <= p1db:
        return 0.5 * max(0, level - p1db + 2)
    return 1 + 2 * (level - p1db)


def write_sweeps(sweeps):
    sweeps.mkdir()
    for corner in CORNERS:
        for mode, p1db in (("hg", -12.0), ("lg", -4.0)):
            lines = ["pin_dbm,gain_db"] + [f"{level},{10 - drop(level, p1db)}" for level in range(-40, 17, 2)]
            (sweeps / f"compression_{corner}_{mode}.csv").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run_folder(tmp_path):
    write_run(tmp_path / "spec")
    write_sweeps(tmp_path / "sweeps")
    return tmp_path


def test_figure_lines_skip_prose_and_keep_order(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.0\ngmin = 1.5e+01 at= 2.5e+09\ngmin = 2\n"
                                      "out dc in hg: 0.6 V\nbest_code = 7\n")
    assert datasheet.read_figures(tmp_path) == {"gmin": [15.0, 2.0], "best_code": [7.0]}


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_figures(tmp_path)


def test_mid_code_and_trimmed_come_from_their_codes(run_folder):
    run = datasheet.Run(run_folder / "spec")
    assert run.best_code("tt") == 5
    mid, trimmed = datasheet.gain_hg(run, "tt", 5)
    assert mid == pytest.approx(13.4) and trimmed == pytest.approx(13.5)
    mid, trimmed = datasheet.gain_step(run, "ss_cold", 5)
    assert mid == pytest.approx(10.0) and trimmed == pytest.approx(10.0)
    mid, trimmed = datasheet.FIGURES["s11_hg"][0](run, "tt", 5)
    assert mid == pytest.approx(-14.0) and trimmed is None
    mid, trimmed = datasheet.FIGURES["s11_hg"][0](run, "tt", 7)
    assert trimmed == pytest.approx(-17.0)
    assert datasheet.nf_hg(run, "tt", 5) == (pytest.approx(3.1), pytest.approx(3.0))
    assert datasheet.power_hg(run, "tt", 5) == (27.0, None)


def test_missing_figure_fails(run_folder):
    (run_folder / "spec" / "iip3" / "tt" / "run.log").write_text("iip3_lg_dbm = 6\n")
    run = datasheet.Run(run_folder / "spec")
    with pytest.raises(MeasureError):
        datasheet.FIGURES["iip3_lg"][0](run, "tt", 7)


def test_compression_point_of_a_known_curve(run_folder):
    assert datasheet.compression(run_folder / "sweeps", "tt", "hg") == pytest.approx(-12.0)
    assert datasheet.compression(run_folder / "sweeps", "tt", "lg") == pytest.approx(-4.0)


def test_figure_of_merit_of_a_known_design():
    # 13.7 dB, NF 2.6 dB, 0 dBm, 35 mW over 1.7 GHz
    expected = 13.7 + 10 * math.log10(1.7) - 10 * math.log10(10 ** 0.26 - 1) - 10 * math.log10(35)
    assert datasheet.merit(13.7, 2.6, 0.0, 35.0) == pytest.approx(expected)
    assert expected == pytest.approx(1.43, abs=0.01)


def test_whole_datasheet_is_written(run_folder, tmp_path):
    out = tmp_path / "datasheet.rst"
    run = datasheet.Run(run_folder / "spec")
    rows = datasheet.limits([ROOT / "signoff" / "lna.limits.toml", ROOT / "signoff" / "lna.toml"])
    table = datasheet.read_table(run_folder / "spec" / "table.md")
    out.write_text(datasheet.document(run, run_folder / "sweeps", rows, table, "signoff run at test"))
    text = out.read_text()
    assert "signoff run at test" in text
    assert "13.40 / 13.50 (code 5)" in text
    assert "15.30 at mid-code" in text
    assert "61.50" in text
    assert "{" not in text


def test_unparsed_table_line_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| only | two |\n")
    with pytest.raises(MeasureError):
        datasheet.read_table(tmp_path / "table.md")
