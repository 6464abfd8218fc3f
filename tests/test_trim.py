import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna_measure import trim
from lna_measure.wrdata import MeasureError
from tables import write_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TONE = 1.5e9
EMF = 10e-3
SETTLE = 1e-9
PERIODS = 3
KT_R = 4 * trim.BOLTZMANN * 290.0 * 100.0
SWEEP = np.linspace(0.8e9, 2.5e9, 18)

# unequal gains whose largest (code 3) and lowest output noise never fall on the best code
GAINS = np.array([4.0, 5.5, 3.0, 6.0, 2.5, 5.0, 3.5, 4.5])


def time_grid(stop=3e-9):
    # uneven steps, as ngspice takes them, with a repeated breakpoint
    steps = 4e-12 + 3e-12 * np.abs(np.sin(np.arange(2000) * 0.7))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop - 1e-12], stop)
    return np.insert(time, 100, time[100])


def write_tone(path, amplitude, phase=0.3, frequency=TONE, stop=3e-9):
    time = time_grid(stop)
    # a fast ring that dies before the fit, and a slow step that does not
    ring = 0.5 * amplitude * np.exp(-time / 0.1e-9) * np.cos(2 * np.pi * 4.1e9 * time)
    drift = 1e-3 + 0.1 * amplitude * np.exp(-time / 25e-9)
    vout = amplitude * np.sin(2 * np.pi * frequency * time + phase) + ring + drift
    return write_table(path, {"time": time, "vout": vout})


def write_noise(path, gain, nf_db, frequency=SWEEP, kelvin=290.0):
    """Noise table whose noise figure against a 100 ohm source at 290 K is nf_db at each frequency."""
    nf_db = np.broadcast_to(np.asarray(nf_db, dtype=float), frequency.shape)
    resistor = np.full(len(frequency), np.sqrt(KT_R / 2 * kelvin / 290) * gain)
    total = np.sqrt(10 ** (nf_db / 10) * KT_R) * gain
    return write_table(path, {"frequency": frequency, "onoise_spectrum": total,
                              "inoise_spectrum": total / gain, "onoise_rsp": resistor, "onoise_rsn": resistor})


def write_codes(folder, gains, nf_at_tone, nf_shapes=None):
    tones, noises = [], []
    for code, (gain, nf_db) in enumerate(zip(gains, nf_at_tone)):
        shape = 0 if nf_shapes is None else nf_shapes[code]
        tones.append(write_tone(folder / f"tone_code{code}.txt", gain * EMF, phase=0.4 * code))
        noises.append(write_noise(folder / f"noise_code{code}.txt", gain, nf_db + shape))
    return tones, noises


@pytest.mark.parametrize("phase", [0.0, 1.2, -2.5])
def test_tone_gain_of_known_waveform(tmp_path, phase):
    path = write_tone(tmp_path / "tone.txt", 0.05, phase)
    assert trim.tone_amplitude(path, SETTLE, PERIODS) == pytest.approx(0.05, rel=1e-4)
    assert trim.tone_gain(path, EMF, SETTLE, PERIODS) == pytest.approx(5.0, rel=1e-4)


def test_tone_at_another_frequency_fails(tmp_path):
    path = write_tone(tmp_path / "tone.txt", 0.05, frequency=1.2e9)
    with pytest.raises(MeasureError, match="not a clean"):
        trim.tone_gain(path, EMF, SETTLE, PERIODS)


def test_short_record_fails(tmp_path):
    path = write_tone(tmp_path / "tone.txt", 0.05, stop=2.5e-9)
    with pytest.raises(MeasureError, match="3 periods after 1e-09 s of settling need 3e-09 s"):
        trim.tone_gain(path, EMF, SETTLE, PERIODS)


def test_output_noise_read_at_the_tone(tmp_path):
    # 3 dB at 1.5 GHz only, so a read at another point is caught
    nf_db = np.where(np.isclose(SWEEP, TONE), 3.0, 6.0)
    path = write_noise(tmp_path / "noise.txt", 5.0, nf_db)
    assert trim.output_noise(path) == pytest.approx(10 ** 0.3 * 25 * KT_R, rel=1e-6)


def test_noise_figure_of_known_values():
    assert trim.estimated_noise_figure(5.0, 2 * 25 * KT_R) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert trim.estimated_noise_figure(2.5, 2 * 25 * KT_R) == pytest.approx(10 * np.log10(8), abs=1e-9)


def test_noise_below_the_source_fails():
    with pytest.raises(MeasureError, match="-3.01 dB below"):
        trim.estimated_noise_figure(10.0, 50 * KT_R)


@pytest.mark.parametrize("order, best", [("rising", 0), ("falling", 7)])
def test_best_code(tmp_path, order, best):
    nf_db = 3.0 + 0.1 * np.arange(8)
    if order == "falling":
        nf_db = nf_db[::-1]
    tones, noises = write_codes(tmp_path, GAINS, nf_db)
    gains, estimates, code = trim.trim(tones, noises, EMF, SETTLE, PERIODS)
    assert gains == pytest.approx(GAINS, rel=1e-4)
    assert estimates == pytest.approx(nf_db, abs=1e-3)
    assert code == best


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_best_code_at_either_end_of_a_bare_list(order):
    estimates = [2.0, 2.1, 2.15, 2.3, 2.25, 2.4, 2.6, 2.5]
    if order == "falling":
        estimates = estimates[::-1]
    assert trim.best_code(estimates) == (0 if order == "rising" else 7)


def test_missing_code_fails(tmp_path):
    tones, noises = write_codes(tmp_path, GAINS, np.full(8, 3.0))
    tones[7].unlink()
    with pytest.raises(MeasureError, match="cannot read .*tone_code7.txt"):
        trim.trim(tones, noises, EMF, SETTLE, PERIODS)


@pytest.mark.parametrize("kind", ["tone", "noise"])
def test_garbled_file_fails(tmp_path, kind):
    tones, noises = write_codes(tmp_path, GAINS, np.full(8, 3.0))
    if kind == "tone":
        tones[2] = CASES / "trim_tone_garbled.txt"
    else:
        noises[2] = CASES / "noise_garbled.txt"
    with pytest.raises(MeasureError, match="field is not a number"):
        trim.trim(tones, noises, EMF, SETTLE, PERIODS)


def test_band_check_loss(tmp_path):
    # best at the tone is code 2, but code 5 is best over the band, 0.15 dB lower at its worst
    nf_db = np.array([3.4, 3.3, 3.0, 3.2, 3.3, 3.1, 3.5, 3.6])
    rise = np.array([0.5, 0.5, 0.4, 0.5, 0.5, 0.15, 0.5, 0.5])
    shapes = [value * (SWEEP / 1e9 - 1.5) ** 2 for value in rise]
    tones, noises = write_codes(tmp_path, GAINS, nf_db, shapes)
    _, _, code = trim.trim(tones, noises, EMF, SETTLE, PERIODS)
    assert code == 2
    worst, nf, loss = trim.band_check(code, noises, source_temperature=290)
    assert worst == pytest.approx(nf_db + rise, abs=1e-6)
    assert nf == pytest.approx(3.4, abs=1e-6)
    assert loss == pytest.approx(0.15, abs=1e-6)


def run_cli(tmp_path, *extra):
    arguments = ["--mode", "hg", "--emf", EMF, "--settle", SETTLE, "--periods", PERIODS,
                 "--tone", tmp_path / "tone_code{code}.txt", "--noise", tmp_path / "noise_code{code}.txt", *extra]
    return subprocess.run([sys.executable, "-m", "lna_measure.trim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    nf_db = 3.0 + 0.05 * np.abs(np.arange(8) - 5)
    write_codes(tmp_path, GAINS, nf_db)
    completed = run_cli(tmp_path, "--band", "--source-temperature", 290)
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert all(re.fullmatch(r"[a-z0-9_]+ = -?\d+(\.\d+)?", line) for line in lines)
    assert "gain_hg_code3_db = 15.5630" in lines
    assert "nf_estimate_hg_code0_db = 3.2500" in lines
    assert "trim_code_hg = 5" in lines
    assert lines[-4:-1] == ["nf_hg_code7_db = 3.1000", "trim_nf_hg_db = 3.0000", "trim_loss_hg_db = 0.0000"]


def test_cli_without_band(tmp_path):
    write_codes(tmp_path, GAINS, 3.0 + 0.1 * np.arange(8)[::-1])
    completed = run_cli(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.splitlines()[-1] == "trim_code_hg = 7"


def test_cli_fails_on_missing_code(tmp_path):
    write_codes(tmp_path, GAINS[:7], np.full(7, 3.0))
    completed = run_cli(tmp_path)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "tone_code7.txt" in completed.stderr


def test_cli_fails_on_source_temperature(tmp_path):
    _, noises = write_codes(tmp_path, GAINS, np.full(8, 3.0))
    write_noise(noises[4], GAINS[4], 3.0, kelvin=300.0)
    completed = run_cli(tmp_path, "--band")
    assert completed.returncode == 0, completed.stderr
    completed = run_cli(tmp_path, "--band", "--source-temperature", 290)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "noise_code4.txt: rsp sits 10.00 K away from 290 K" in completed.stderr
