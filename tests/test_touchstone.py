import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna_measure import touchstone
from lna_measure.wrdata import MeasureError
from tables import write_table

ROOT = Path(__file__).parent.parent
FREQUENCY = np.array([0.5e9, 1.5e9, 2.5e9])


def bridged_thru(resistance):
    """inp-outp and inn-outn joined, with a resistor from one pair to the other, 50 ohm ports."""
    node_admittance = np.array([[1, -1], [-1, 1]]) / resistance
    incidence = np.array([[1, 0], [0, 1], [1, 0], [0, 1]])
    voltage = np.linalg.solve(node_admittance + incidence.T @ incidence / 50, incidence.T / 50)
    return 2 * incidence @ voltage - np.eye(4)


def write_run(folder, code=4, resistances=(("hg", 100.0), ("lg", 300.0))):
    for mode, resistance in resistances:
        s = np.broadcast_to(bridged_thru(resistance), (len(FREQUENCY), 4, 4))
        columns = {"frequency": FREQUENCY}
        for row in range(4):
            for col in range(4):
                columns[f"S_{row + 1}_{col + 1}"] = s[:, row, col].astype(complex)
        write_table(folder / f"sp_{mode}_code{code}.txt", columns)
    return folder


def test_files_hold_the_known_network(tmp_path):
    # a shunt R across a 100 ohm differential line reflects -100 / (2 R + 100)
    written = touchstone.write_touchstone(write_run(tmp_path), tmp_path / "out", comments=["bench note"])
    assert sorted(path.name for path in written) == [
        "lna_hg_code4.s4p", "lna_hg_code4_dd.s2p", "lna_lg_code4.s4p", "lna_lg_code4_dd.s2p"]

    for mode, reflection in (("hg", -1 / 3), ("lg", -1 / 7)):
        two_port = skrf.Network(str(tmp_path / "out" / f"lna_{mode}_code4_dd.s2p"))
        np.testing.assert_allclose(two_port.z0, 100.0)
        np.testing.assert_allclose(two_port.f, FREQUENCY)
        np.testing.assert_allclose(two_port.s[:, 0, 0], reflection, atol=1e-9)
        np.testing.assert_allclose(two_port.s[:, 1, 0], 1 + reflection, atol=1e-9)

        four_port = skrf.Network(str(tmp_path / "out" / f"lna_{mode}_code4.s4p"))
        np.testing.assert_allclose(four_port.z0, 50.0)
        np.testing.assert_allclose(four_port.s[1], bridged_thru(100.0 if mode == "hg" else 300.0), atol=1e-9)


def test_files_name_their_source(tmp_path):
    touchstone.write_touchstone(write_run(tmp_path), tmp_path, comments=["bench note"])
    text = (tmp_path / "lna_lg_code4_dd.s2p").read_text()
    assert text.startswith("!bench note\n!high linearity (hg = 0), trim code 4\n")
    assert "# Hz S RI R 100" in text


def test_missing_mode_fails_and_writes_nothing(tmp_path):
    write_run(tmp_path, resistances=[("hg", 100.0)])
    with pytest.raises(MeasureError, match="cannot read"):
        touchstone.write_touchstone(tmp_path, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_other_code_is_read(tmp_path):
    write_run(tmp_path, code=7)
    with pytest.raises(MeasureError, match="sp_hg_code4.txt"):
        touchstone.write_touchstone(tmp_path, tmp_path / "out")
    assert len(touchstone.write_touchstone(tmp_path, tmp_path / "out", code=7)) == 4


def test_cli_fails_on_garbled_table(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "sp_lg_code4.txt"
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    completed = subprocess.run([sys.executable, "-m", "lna_measure.touchstone", str(tmp_path), str(tmp_path / "out")],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode != 0
    assert "not a number" in completed.stderr
