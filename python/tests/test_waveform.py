import numpy as np
import pytest

from conftest import CASES
from kensa import table, waveform
from kensa.table import MeasureError

F = 836.5e6


def uneven(stop=20e-9, seed=3):
    steps = np.random.default_rng(seed).uniform(5e-12, 15e-12, size=4000)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= stop]


def test_fundamental_amplitude_and_phase():
    time = uneven()
    tones = waveform.harmonics(time, 0.3 + 1.7 * np.cos(2 * np.pi * F * time + 0.5), F, 10, 3)
    assert tones[0].real == pytest.approx(0.3, abs=2e-3)
    assert abs(tones[1]) == pytest.approx(1.7, rel=2e-3)
    start = time[-1] - 10 / F
    expected = np.angle(np.exp(1j * (2 * np.pi * F * start + 0.5)))
    assert np.angle(tones[1] * np.exp(-1j * expected)) == pytest.approx(0, abs=5e-3)
    assert abs(tones[2]) < 2e-3


def test_third_harmonic_is_found_apart_from_the_second():
    time = uneven()
    values = np.sin(2 * np.pi * F * time) + 0.05 * np.sin(6 * np.pi * F * time)
    tones = waveform.harmonics(time, values, F, 10, 3)
    assert abs(tones[3]) == pytest.approx(0.05, rel=1e-2)
    assert abs(tones[2]) < 1e-3


def test_dbm_of_known_amplitudes():
    assert waveform.dbm(1.0, 100) == pytest.approx(6.9897, abs=1e-3)
    assert waveform.dbm(2.0, 100) - waveform.dbm(1.0, 100) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        waveform.dbm(0.0, 100)


def test_window_outside_the_record_fails():
    time = uneven(stop=5e-9)
    with pytest.raises(MeasureError):
        waveform.harmonics(time, np.sin(time), F, 10)


def test_falling_time_fails():
    with pytest.raises(MeasureError):
        waveform.harmonics(np.array([0, 2e-9, 1e-9]), np.zeros(3), F, 1)


def test_settled_record_passes_and_settling_one_fails():
    time = uneven()
    assert waveform.settled(time, 0.04 + 0.01 * np.sin(2 * np.pi * F * time), F) < 1e-3
    with pytest.raises(MeasureError, match="unsettled"):
        waveform.settled(time, 0.04 * (1 + 0.2 * np.exp(-time / 10e-9)), F)


def test_table_reads_named_columns():
    columns = table.read(CASES / "full_settled.dat", ["time", "VLOAD"])
    assert columns["VLOAD"].size == columns["time"].size > 1000


def test_table_refuses_missing_garbled_and_short_records(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        table.read(tmp_path / "absent.dat", ["time"])
    with pytest.raises(MeasureError, match="not all numbers"):
        table.read(CASES / "full_garbled.dat", ["time"])
    with pytest.raises(MeasureError, match="no column"):
        table.read(CASES / "full_settled.dat", ["time", "vout"])
    short = tmp_path / "short.dat"
    short.write_text("time v\n0 1\n")
    with pytest.raises(MeasureError, match="fewer than two rows"):
        table.read(short, ["time"])


def test_repeated_time_keeps_the_later_sample_and_falling_time_fails():
    time = np.linspace(0, 20e-9, 4001)
    values = np.sin(2 * np.pi * 836.5e6 * time)
    repeated_time = np.insert(time, 2000, time[2000])
    repeated_values = np.insert(values, 2000, 5.0)
    clean = waveform.harmonics(time, values, 836.5e6, 10, 1)
    twice = waveform.harmonics(repeated_time, repeated_values, 836.5e6, 10, 1)
    assert abs(twice[1]) == pytest.approx(abs(clean[1]), rel=1e-6)
    falling = time.copy()
    falling[2000] = falling[1990]
    with pytest.raises(MeasureError, match="rise steadily"):
        waveform.harmonics(falling, values, 836.5e6, 10, 1)
