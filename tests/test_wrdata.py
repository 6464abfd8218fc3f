from pathlib import Path

import numpy as np
import pytest

from lna_measure.wrdata import MeasureError, band_values, read_table, value_at
from tables import write_raw

CASES = Path(__file__).parent / "cases"


def test_complex_vectors_by_name():
    table = read_table(CASES / "two_port.txt")
    assert table.scale.tolist() == [1e9, 2e9]
    assert table.column("S_2_1")[0] == pytest.approx(0.741515860 - 0.143356356j)
    assert table.column("s_1_1")[1] == pytest.approx(0.180221347 - 0.162117540j)


def test_column_order_does_not_matter():
    plain = read_table(CASES / "two_port.txt")
    shuffled = read_table(CASES / "two_port_shuffled.txt")
    assert sorted(plain.names) == sorted(shuffled.names)
    for name in plain.names:
        np.testing.assert_array_equal(plain.column(name), shuffled.column(name))


def test_real_vector_is_one_column():
    table = read_table(CASES / "noise_contributions.txt")
    assert not np.iscomplexobj(table.column("onoise_spectrum"))
    assert table.real("onoise_spectrum")[0] == pytest.approx(1e-8)


@pytest.mark.parametrize("case, message", [
    ("sparams_garbled_row.txt", ":3: 20 fields"),
    ("noise_garbled.txt", ":5: field is not a number"),
    ("noise_nan.txt", ":4: value is not finite"),
])
def test_bad_rows_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_table(CASES / case)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency vout\n", "no data rows"),
    (" 1.0e+09 2.0\n 2.0e+09 3.0\n", "no header"),
    (" frequency a a a\n 1 2 3 4\n", "appears 3 times"),
])
def test_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    table = read_table(CASES / "two_port.txt")
    with pytest.raises(MeasureError, match="no column named S_3_1"):
        table.column("S_3_1")


def test_complex_where_real_expected_fails():
    with pytest.raises(MeasureError, match="complex"):
        read_table(CASES / "two_port.txt").real("S_1_1")


def test_band_edges_are_interpolated():
    frequency = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([10.0, 20.0, 30.0, 40.0])
    assert band_values(frequency, values, 0.5, 2.5, "x").tolist() == [15.0, 20.0, 30.0, 35.0]
    assert value_at(frequency, values * (1 + 1j), 1.5, "x") == pytest.approx(25 + 25j)


@pytest.mark.parametrize("low, high", [(-0.1, 2.0), (1.0, 3.5), (2.0, 1.0)])
def test_band_outside_sweep_fails(low, high):
    frequency = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        band_values(frequency, frequency, low, high, "x")


def test_unordered_sweep_fails():
    with pytest.raises(MeasureError, match="strictly increasing"):
        band_values(np.array([0.0, 2.0, 1.0, 3.0]), np.zeros(4), 0.5, 2.5, "x")


def test_rawfile_names_with_spaces():
    table = read_table(CASES / "noise_contributions.raw")
    assert table.scale.tolist() == [1.5e9]
    assert table.real("onoise_n.xdut.x1.xrf.nr1_body thermal noise")[0] == pytest.approx(np.sqrt(0.095) * 1e-8)
    assert table.real("onoise_spectrum")[0] == pytest.approx(1e-8)


def test_rawfile_repeated_name_fails_only_when_read():
    table = read_table(CASES / "noise_contributions.raw")
    assert "onoise_n.xdut.x1.xm1.nsg13_lv_nmos_flicker" in table.names
    assert table.real("onoise_n.xdut.x1.xm1.nsg13_lv_nmos")[0] > 0
    with pytest.raises(MeasureError, match="appears 2 times"):
        table.column("onoise_n.xdut.x1.xm1.nsg13_lv_nmos_flicker")


def test_rawfile_points(tmp_path):
    path = write_raw(tmp_path / "sweep.raw", ["frequency", "onoise_spectrum"],
                     [[1e9, 2e-9], [2e9, 3e-9], [3e9, 4e-9]])
    table = read_table(path)
    assert len(table) == 3
    assert table.scale.tolist() == [1e9, 2e9, 3e9]
    assert table.real("onoise_spectrum").tolist() == [2e-9, 3e-9, 4e-9]


@pytest.mark.parametrize("fault, message", [
    ("short", "fields in Values"),
    ("complex", "complex rawfiles"),
    ("unnumbered", "variable 1 expected"),
    ("no variables", "no Variables section"),
    ("text", "not a number"),
])
def test_bad_rawfiles_fail(tmp_path, fault, message):
    path = write_raw(tmp_path / "bad.raw", ["frequency", "a", "b"], [[1e9, 1.0, 2.0], [2e9, 3.0, 4.0]],
                     flags="complex" if fault == "complex" else "real")
    text = path.read_text()
    if fault == "short":
        text = text.rstrip().rsplit("\n", 1)[0] + "\n"
    elif fault == "unnumbered":
        text = text.replace("\t1\ta\t", "\t7\ta\t")
    elif fault == "no variables":
        text = text.replace("Variables:\n", "")
    elif fault == "text":
        text = text.replace("\t3.000000000000000e+00", "\tnan?")
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)
