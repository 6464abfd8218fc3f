import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_measure import iip3
from lna_measure.wrdata import MeasureError
from tables import write_table

ROOT = Path(__file__).parent.parent
A1 = 4.0
A3 = -40.0
SETTLE = 5e-9


def pin_intercept_amplitude():
    return np.sqrt(4 * A1 / (3 * abs(A3)))


def source_intercept_dbm():
    # the matched 100 ohm input sees half the source EMF, so the source amplitude at the
    # intercept is twice the pin amplitude, and its available power is the power at the pins
    return 10 * np.log10((2 * pin_intercept_amplitude()) ** 2 / (8 * 100) / 1e-3)


def write_two_tone(path, emf, periods=1, uniform=False, seed=0, tones=(2.10e9, 2.18e9), kick=0.0,
                   kick_decay=0.3e-9):
    stop = SETTLE + periods * 50e-9
    if uniform:
        time = np.linspace(0, stop, int(stop / 8e-12) + 1)
    else:
        steps = np.random.default_rng(seed).uniform(3e-12, 13e-12, int(stop / 8e-12))
        time = np.concatenate([[0], np.cumsum(steps)])
        time *= stop / time[-1]
    pins = emf / 2 * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time))

    start_up = kick * np.exp(-time / kick_decay)
    return write_table(path, {"time": time, "vout": A1 * pins + A3 * pins ** 3 + start_up})


@pytest.fixture
def levels(tmp_path):
    low_emf = 2 * 0.03 * pin_intercept_amplitude()
    high_emf = 2 * low_emf
    return (write_two_tone(tmp_path / "low.txt", low_emf, seed=1), low_emf,
            write_two_tone(tmp_path / "high.txt", high_emf, seed=2), high_emf)


def test_cubic_polynomial_intercept(levels):
    results = iip3.measure(*levels, settle=SETTLE)
    assert results["iip3_lg_dbm"] == pytest.approx(source_intercept_dbm(), abs=0.1)
    assert results["iip3_lg_hi_dbm"] == pytest.approx(source_intercept_dbm(), abs=0.1)
    assert results["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert results["gain_lg_db"] == pytest.approx(20 * np.log10(A1), abs=0.05)


def test_doubled_amplitude_moves_intercept_by_6_db(levels):
    low_path, low_emf, _, _ = levels
    once = iip3.intercept(iip3.two_tone(low_path, low_emf, SETTLE))
    twice = iip3.intercept(iip3.two_tone(low_path, 2 * low_emf, SETTLE))
    assert twice - once == pytest.approx(20 * np.log10(2), abs=1e-9)


def test_uniform_and_jittered_time_agree(tmp_path):
    emf = 2 * 0.05 * pin_intercept_amplitude()
    uniform = iip3.two_tone(write_two_tone(tmp_path / "u.txt", emf, uniform=True), emf, SETTLE)
    jittered = iip3.two_tone(write_two_tone(tmp_path / "j.txt", emf, seed=3), emf, SETTLE)
    assert iip3.intercept(uniform) == pytest.approx(iip3.intercept(jittered), abs=0.02)


def test_longer_record_uses_whole_periods(tmp_path):
    emf = 2 * 0.03 * pin_intercept_amplitude()
    path = write_two_tone(tmp_path / "long.txt", emf, periods=3.5)
    assert iip3.intercept(iip3.two_tone(path, emf, SETTLE)) == pytest.approx(source_intercept_dbm(), abs=0.1)


def test_start_up_is_left_out(tmp_path):
    emf = 2 * 0.03 * pin_intercept_amplitude()
    path = write_two_tone(tmp_path / "kick.txt", emf, kick=0.5)
    assert iip3.intercept(iip3.two_tone(path, emf, SETTLE)) == pytest.approx(source_intercept_dbm(), abs=0.1)
    lasting = write_two_tone(tmp_path / "lasting.txt", emf, kick=0.5, kick_decay=20e-9)
    assert abs(iip3.intercept(iip3.two_tone(lasting, emf, SETTLE)) - source_intercept_dbm()) > 1


def test_short_record_fails(tmp_path):
    path = write_two_tone(tmp_path / "short.txt", 0.01, periods=0.95)
    with pytest.raises(MeasureError, match="s left after settling"):
        iip3.two_tone(path, 0.01, SETTLE)


def test_tone_off_bin_fails(tmp_path):
    path = write_two_tone(tmp_path / "off.txt", 0.01, tones=(2.105e9, 2.185e9))
    with pytest.raises(MeasureError, match="not on a bin"):
        iip3.two_tone(path, 0.01, SETTLE, tones=(2.105e9, 2.185e9))


def test_missing_file_fails(tmp_path, levels):
    with pytest.raises(MeasureError, match="cannot read"):
        iip3.measure(tmp_path / "absent.txt", 0.01, levels[2], levels[3], settle=SETTLE)


def test_garbled_record_fails(tmp_path, levels):
    lines = levels[0].read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="1 fields, the header has 2"):
        iip3.measure(garbled, levels[1], levels[2], levels[3], settle=SETTLE)


def test_levels_in_wrong_order_fail(levels):
    low_path, low_emf, high_path, high_emf = levels
    with pytest.raises(MeasureError, match="not above"):
        iip3.measure(high_path, high_emf, low_path, low_emf, settle=SETTLE)


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "lna_measure.iip3", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli(levels):
    low_path, low_emf, high_path, high_emf = levels
    completed = run_cli("--low-file", low_path, "--low-emf", low_emf, "--high-file", high_path,
                        "--high-emf", high_emf, "--settle", SETTLE)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+\.\d+", line) for line in lines)
    assert [line.split()[0] for line in lines] == ["iip3_lg_dbm", "iip3_lg_hi_dbm", "im3_slope", "gain_lg_db"]


def test_cli_fails_on_missing_file(tmp_path):
    completed = run_cli("--low-file", tmp_path / "a.txt", "--low-emf", 0.01, "--high-file", tmp_path / "b.txt",
                        "--high-emf", 0.02, "--settle", SETTLE)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "a.txt" in completed.stderr
