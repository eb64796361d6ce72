import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from diptune_meas import acfit, hd3, rawfile

CASES = Path(__file__).parent / "cases"


def bandpass(frequency, f0=38e3, q=9.5, gain=10.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s * s + (w0 / q) * s + w0 * w0)


# ac fit

def test_fit_analytic_biquad():
    frequency = np.linspace(20e3, 60e3, 401)
    result = acfit.fit(frequency, bandpass(frequency))
    assert result["f0"] == pytest.approx(38e3, rel=2e-4)
    assert result["peak_db"] == pytest.approx(20.0, abs=0.01)
    assert result["bandwidth"] == pytest.approx(38e3 / 9.5, rel=2e-3)
    assert result["f_low"] < 38e3 < result["f_high"]
    assert result["f_high"] * result["f_low"] == pytest.approx(38e3 ** 2, rel=1e-3)


def test_fit_other_biquad_is_told_apart():
    frequency = np.linspace(20e3, 60e3, 401)
    result = acfit.fit(frequency, bandpass(frequency, f0=41e3, q=4.75, gain=5.0))
    assert result["f0"] == pytest.approx(41e3, rel=2e-4)
    assert result["peak_db"] == pytest.approx(20 * np.log10(5), abs=0.01)
    assert result["bandwidth"] == pytest.approx(41e3 / 4.75, rel=2e-3)


def test_fit_sparse_log_sweep():
    frequency = np.logspace(np.log10(10e3), np.log10(100e3), 81)
    result = acfit.fit(frequency, bandpass(frequency))
    assert result["f0"] == pytest.approx(38e3, rel=1e-3)
    assert result["bandwidth"] == pytest.approx(4e3, rel=1e-2)


def test_gain_and_phase_at_a_frequency():
    frequency = np.linspace(20e3, 60e3, 401)
    response = bandpass(frequency)
    assert acfit.gain_db(frequency, response, 38e3) == pytest.approx(20.0, abs=1e-3)
    upper = 38e3 * ((1 + 1 / 361) ** 0.5 + 1 / 19)
    assert acfit.gain_db(frequency, response, upper) == pytest.approx(20 - 3.0103, abs=0.05)
    assert acfit.phase_at(frequency, response, 38e3) == pytest.approx(0, abs=1e-3)
    assert acfit.phase_at(frequency, response, 30e3) > 0.5
    assert acfit.phase_at(frequency, response, 50e3) < -0.5


def test_fit_swapped_arguments():
    frequency = np.linspace(20e3, 60e3, 401)
    with pytest.raises(acfit.FitError, match="swapped"):
        acfit.fit(bandpass(frequency), frequency)


def test_fit_peak_outside_sweep():
    frequency = np.linspace(40e3, 60e3, 201)
    with pytest.raises(acfit.FitError, match="end of the sweep"):
        acfit.fit(frequency, bandpass(frequency))


def test_fit_edge_outside_sweep():
    frequency = np.linspace(37e3, 60e3, 201)
    with pytest.raises(acfit.FitError, match="3 dB"):
        acfit.fit(frequency, bandpass(frequency))


def test_fit_decreasing_frequency():
    frequency = np.linspace(60e3, 20e3, 401)
    with pytest.raises(acfit.FitError):
        acfit.fit(frequency, bandpass(frequency))


def test_nearest_both_orders():
    assert acfit.nearest([36.0, 37.9, 38.3, 39.0], 38.0) == 1
    assert acfit.nearest([39.0, 38.3, 37.9, 36.0], 38.0) == 2


def test_monotonic_both_orders():
    assert acfit.monotonic([1.0, 2.0, 3.0, 4.0]) == (1, 1.0)
    assert acfit.monotonic([1.0, 0.5, 3.0, 4.0]) == (0, -0.5)
    assert acfit.monotonic([1.0, 2.0, 3.0, 2.0]) == (0, -1.0)
    assert acfit.monotonic([4.0, 3.0, 2.0, 1.0])[0] == 0


# hd3

def tone(periods=20, level_db=-40.0, second_db=-30.0, frequency=38e3, points_per_period=400):
    time = np.linspace(0, periods / frequency, periods * points_per_period + 1)
    phase = 2 * np.pi * frequency * time
    third, second = 10 ** (level_db / 20), 10 ** (second_db / 20)
    return time, 0.55 + 0.2 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase + 1.1))


def test_hd3_known_tone():
    time, signal = tone()
    assert hd3.hd3_dbc(time, signal, 38e3, 10) == pytest.approx(-40.0, abs=0.05)


def test_hd3_other_level():
    time, signal = tone(level_db=-33.0, second_db=-60.0)
    assert hd3.hd3_dbc(time, signal, 38e3, 10) == pytest.approx(-33.0, abs=0.05)


def test_hd3_uneven_time_steps():
    time, signal = tone(points_per_period=2000)
    keep = np.sort(np.random.default_rng(7).choice(len(time), size=len(time) // 3, replace=False))
    keep[0], keep[-1] = 0, len(time) - 1
    assert hd3.hd3_dbc(time[keep], signal[keep], 38e3, 10) == pytest.approx(-40.0, abs=0.2)


def test_hd3_swapped_arguments():
    time, signal = tone()
    with pytest.raises(hd3.HarmonicError, match="swapped"):
        hd3.hd3_dbc(signal, time, 38e3, 10)


def test_hd3_record_too_short():
    time, signal = tone(periods=5)
    with pytest.raises(hd3.HarmonicError, match="shorter"):
        hd3.hd3_dbc(time, signal, 38e3, 10)


# raw files

def ngspice_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    shutil.copy(CASES / "rc_lowpass.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_lowpass.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    return tmp_path / "rc_binary.raw", tmp_path / "rc_ascii.raw"


def test_raw_from_ngspice(tmp_path):
    for path in ngspice_raw(tmp_path):
        ac = rawfile.last(path, "AC")
        frequency = ac["frequency"].real
        response = ac["v(out)"]
        assert ac.complex
        corner = np.argmin(abs(frequency - 1e3))
        assert frequency[corner] == pytest.approx(1e3, rel=1e-6)
        assert abs(response[corner]) == pytest.approx(2 ** -0.5, rel=1e-4)
        assert np.angle(response[corner]) == pytest.approx(-np.pi / 4, abs=1e-4)
        tran = rawfile.last(path, "Transient")
        assert not tran.complex
        assert tran["time"][-1] == pytest.approx(4e-3)
        late = tran["time"] > 2e-3
        assert np.max(tran["v(out)"][late]) == pytest.approx(2 ** -0.5, rel=0.02)


def test_raw_truncated(tmp_path):
    binary, ascii_file = ngspice_raw(tmp_path)
    for path in (binary, ascii_file):
        blob = path.read_bytes()
        for cut in (len(blob) // 2, len(blob) - 9, 40):
            short = tmp_path / f"short_{cut}.raw"
            short.write_bytes(blob[:cut])
            with pytest.raises(rawfile.RawFileError, match="truncated|garbled|header"):
                rawfile.read(short)


def test_raw_garbled(tmp_path):
    binary, ascii_file = ngspice_raw(tmp_path)
    text = ascii_file.read_text()
    bad = tmp_path / "bad_number.raw"
    head, values, data = text.partition("Values:\n")
    bad.write_text(head + values + data.replace("e+", "q+", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)
    bad = tmp_path / "bad_count.raw"
    bad.write_text(text.replace("No. Points:", "No. Points: x", 1))
    with pytest.raises(rawfile.RawFileError, match="count"):
        rawfile.read(bad)
    bad = tmp_path / "noise.raw"
    bad.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(empty)


def test_raw_missing_vector(tmp_path):
    binary, _ = ngspice_raw(tmp_path)
    with pytest.raises(KeyError):
        rawfile.last(binary, "AC")["v(nowhere)"]
