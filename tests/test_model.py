import subprocess
from pathlib import Path

import numpy as np
import pytest

from lna_measure import model, sweeps
from lna_measure.wrdata import MeasureError
from tables import write_table

ROOT = Path(__file__).parent.parent
FREQUENCY = np.logspace(8, 10, 81)
KNOWN = {"gm": -0.11, "fp1": 2.2e9, "fp2": 7.5e9, "fz": 3.1e9}


def test_transconductance_fit_recovers_poles_and_zero():
    target = model.transconductance_shape(FREQUENCY, **KNOWN)
    fitted = model.fit_transconductance(FREQUENCY, target)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4)
    assert fitted["fit_error"] < 1e-6


def test_transconductance_fit_needs_points_in_band():
    with pytest.raises(MeasureError, match="points inside"):
        model.fit_transconductance(FREQUENCY[:5], model.transconductance_shape(FREQUENCY[:5], **KNOWN))


def test_shunt_at_check_frequency():
    resistance, capacitance = 48.0, 850e-15
    admittance = 1 / resistance + 2j * np.pi * FREQUENCY * capacitance
    assert model.shunt_at(FREQUENCY, admittance) == pytest.approx((resistance, capacitance), rel=1e-3)


def test_shunt_rejects_negative_conductance():
    with pytest.raises(MeasureError, match="not positive"):
        model.shunt_at(FREQUENCY, -1 / 50 + 0j * FREQUENCY)


def test_cubic_gives_back_its_intercept():
    # matched input: the pins see half the EMF
    c3 = 2.5
    pin = np.sqrt(4 / (3 * c3))
    dbm = 10 * np.log10((2 * pin) ** 2 / (8 * 100) / 1e-3)
    assert model.cubic_from_intercept(dbm, 0.5) == pytest.approx(c3, rel=1e-9)


def test_parameters_round_trip(tmp_path):
    parameters = {mode: {name: (index + 1) * 1.5e-3 * (-1 if name == "gm" else 1)
                         for index, name in enumerate(model.PARAMETERS)} for mode in model.MODES}
    path = tmp_path / "model_params.sp"
    model.write_parameters(path, parameters)
    back = model.read_parameters(path)
    for mode in model.MODES:
        for name in model.PARAMETERS:
            assert back[mode][name] == pytest.approx(parameters[mode][name], rel=1e-6)
    assert ".model lna_card lna_model hg={hgsel}" in path.read_text()


def test_parameters_missing_one_fails(tmp_path):
    path = tmp_path / "model_params.sp"
    path.write_text(".param gm_hg=1 fp1_hg=2\n")
    with pytest.raises(MeasureError, match="no fp2"):
        model.read_parameters(path)


def test_deck_keeps_title_and_drops_own_cells(tmp_path):
    body = tmp_path / "body.sp"
    body.write_text("title line\n.include cells/lna.sp\nr1 a 0 1k\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna a\n.ends\n")
    lines = model.join_deck(body, header, netlist).splitlines()
    assert lines[0] == "title line"
    assert ".include cells/lna.sp" not in lines
    assert lines.index(".temp 27") < lines.index(".subckt lna a") < lines.index("r1 a 0 1k")


def test_garbled_gain_table_fails(tmp_path):
    path = tmp_path / "model_gain_hg.txt"
    path.write_text(" frequency v(inp) v(inp)\n 1e9 0.5 garbage\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.read_gain(path)


def test_compression_point_interpolates():
    rows = [(dbm, 0, 0, 10 - max(0.0, (dbm + 10) * 0.25)) for dbm in range(-40, 11, 2)]
    assert sweeps.compression_point(rows) == pytest.approx(-6.0)


def test_compression_short_of_one_db_fails():
    rows = [(dbm, 0, 0, 10.0) for dbm in range(-40, 11, 2)]
    with pytest.raises(MeasureError, match="short of 1 dB"):
        sweeps.compression_point(rows)


def write_model_runs(directory, gain_error=1.0):
    """Block and model-check files of a linear amplifier whose model gain is off by gain_error."""
    frequency = np.logspace(8, 10, 81)
    omega = 2 * np.pi * frequency
    input_admittance = 1 / 50 + 1j * omega * 150e-15
    pad = 1j * omega * 150e-15
    pin = 0.5 / (1 + 50 * (input_admittance + pad))
    gain = -5 / (1 + 1j * frequency / 2e9)
    for prefix, scale in (("model_", 1.0), ("model_check_", gain_error)):
        for mode in model.MODES:
            columns = {"frequency": frequency, "v(inp)": pin, "v(inn)": -pin, "v(sp)": 0.5 + 0 * pin,
                       "v(sn)": -0.5 + 0 * pin, "v(outp)": scale * gain * pin, "v(outn)": -scale * gain * pin}
            write_table(directory / f"{prefix}gain_{mode}.txt", columns)
            write_table(directory / f"{prefix}noise_{mode}.txt",
                        {"frequency": frequency, "onoise_spectrum": 1e-9 + 0 * frequency})
            time = np.linspace(0, 30e-9, 15001)
            vout = 0.1 * (np.cos(2 * np.pi * 2.1e9 * time) + np.cos(2 * np.pi * 2.2e9 * time)) \
                + 1e-4 * np.cos(2 * np.pi * 2.0e9 * time) + 1e-4 * np.cos(2 * np.pi * 2.3e9 * time)
            write_table(directory / f"{prefix}tone_{mode}.txt", {"time": time, "vout": vout})


def test_compare_reports_the_gain_error(tmp_path):
    write_model_runs(tmp_path, gain_error=10 ** (0.3 / 20))
    results = model.compare(tmp_path, "hg")
    assert results["err_hg_db"] == pytest.approx(0.3, abs=1e-6)
    assert results["gain_hg_15_model_db"] - results["gain_hg_15_db"] == pytest.approx(0.3, abs=1e-6)
    assert results["iip3_hg_dbm"] == pytest.approx(results["iip3_hg_model_dbm"])


def test_compare_with_a_missing_model_run_fails(tmp_path):
    write_model_runs(tmp_path)
    (tmp_path / "model_check_tone_lg.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        model.compare(tmp_path, "lg")


def test_compiled_model_gives_its_own_gain(tmp_path, monkeypatch):
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(tmp_path / "lna.osdi")], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {tmp_path / 'lna.osdi'}\n")
    parameters = {mode: {"gm": -0.1, "fp1": 2e9, "fp2": 8e9, "fz": 3e9, "rin": 50.0, "cin": 100e-15,
                         "rout": 100.0, "cout": 500e-15, "c3": 1.0, "nout": 1e-21} for mode in model.MODES}
    parameters["lg"]["gm"] = -0.03
    model.write_parameters(tmp_path / "model_params.sp", parameters)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    model.simulate(model.join_deck(model.CHECK_DECK, None, None), tmp_path, "model_check")
    for mode, gm in (("hg", -0.1), ("lg", -0.03)):
        _, frequency, differential, output = model.read_gain(tmp_path / f"model_check_gain_{mode}.txt")
        half = 1 / (1 / 100 + 1j * 2 * np.pi * frequency * 500e-15 + model.half_load_admittance(frequency))
        expected = model.transconductance_shape(frequency, gm, 2e9, 8e9, 3e9) * half
        assert np.allclose(output / differential, expected, rtol=1e-4)


def test_simulation_error_fails(tmp_path):
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.simulate("broken deck\nr1 a 0 1k\n.control\nac lin 3 1 2\nwrdata out.txt v(nowhere)\n.endc\n.end\n",
                       tmp_path, "broken")
