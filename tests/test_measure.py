import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

F_RF = measure.F_RF
F_IF = measure.F_IF
T_END = 240e-9


def time_grid():
    # uneven steps, as a transient run leaves them
    rng = np.random.default_rng(7)
    steps = rng.uniform(1e-12, 5e-12, size=80000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= T_END + 5e-12]


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def mixer_record(if_amplitude=0.05, rf_amplitude=0.02, reflection=0.2 + 0.1j):
    time = time_grid()
    emf = 2 * rf_amplitude / abs(1 + reflection)
    pin = (emf / 2) * (1 + reflection)
    baseband = if_amplitude * np.cos(2 * np.pi * F_IF * time + 0.4)
    ripple = 0.03 * np.sin(2 * np.pi * 2.4e9 * time) + 0.02 * np.cos(2 * np.pi * 4.8e9 * time)
    return {
        "time": time,
        "v(if_p)": 0.85 + 0.004 + baseband / 2 + ripple,
        "v(if_n)": 0.85 - baseband / 2 + ripple,
        "v(rf_in)": 0.3 + np.real(pin * np.exp(2j * np.pi * F_RF * time)),
        "v(rf_emf)": np.real(emf * np.exp(2j * np.pi * F_RF * time)),
    }


# KNOWN ANSWERS
def test_gain_of_known_tone_with_dc_and_ripple():
    record = mixer_record()
    assert measure.gain_db(record, T_END) == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.01)


def test_half_amplitude_is_six_db_lower():
    record = mixer_record(if_amplitude=0.025)
    assert measure.gain_db(record, T_END) == pytest.approx(20 * math.log10(0.025 / 0.02), abs=0.01)


def test_tone_in_next_bin_is_not_read():
    record = mixer_record()
    time = record["time"]
    value = 0.05 * np.cos(2 * np.pi * 2 * F_IF * time) + 0.1
    assert abs(measure.phasor(time, value, F_IF, T_END)) < 1e-5


def test_phasor_keeps_dc_at_its_value():
    time = time_grid()
    assert measure.phasor(time, np.full_like(time, 0.7), 0.0, T_END).real == pytest.approx(0.7, rel=1e-9)


def test_s11_of_known_reflection():
    record = mixer_record(reflection=0.5)
    assert measure.s11_db(record, T_END) == pytest.approx(20 * math.log10(0.5), abs=0.01)
    record = mixer_record(reflection=-0.2 + 0.0j)
    assert measure.s11_db(record, T_END) == pytest.approx(20 * math.log10(0.2), abs=0.01)


def test_s11_of_matched_source_is_low():
    record = mixer_record(reflection=0.01)
    assert measure.s11_db(record, T_END) == pytest.approx(-40.0, abs=0.1)


def test_available_power():
    # 50 mV peak open-circuit in 50 ohm is -22.0 dBm available
    record = mixer_record(rf_amplitude=0.025, reflection=0.0)
    assert measure.available_dbm(record, T_END) == pytest.approx(-22.04, abs=0.02)


# COMPRESSION
def test_p1db_between_levels():
    levels = [(-40.0, 10.0), (-22.0, 9.8), (-16.0, 9.0)]
    assert measure.input_p1db(levels) == pytest.approx(-16.0, abs=1e-9)


def test_p1db_interpolates_in_db():
    levels = [(-40.0, 10.0), (-22.0, 9.5), (-16.0, 8.5), (-10.0, 6.0)]
    assert measure.input_p1db(levels) == pytest.approx(-19.0, abs=1e-9)


def test_p1db_does_not_depend_on_order():
    levels = [(-16.0, 8.5), (-40.0, 10.0), (-22.0, 9.5)]
    assert measure.input_p1db(levels) == measure.input_p1db(sorted(levels))
    assert measure.input_p1db(levels[::-1]) == measure.input_p1db(sorted(levels))


def test_p1db_extrapolates_third_order():
    levels = [(-40.0, 10.0), (-22.0, 9.9), (-20.0, 9.75)]
    assert measure.input_p1db(levels) == pytest.approx(-20.0 + 10 * math.log10(4.0), abs=1e-9)


def test_p1db_without_compression_fails():
    with pytest.raises(measure.MeasureError):
        measure.input_p1db([(-40.0, 10.0), (-22.0, 10.0), (-16.0, 10.1)])


def test_gain_change_picks_the_named_level_in_any_order():
    levels = [(-40.0, 10.0), (-22.0, 9.7), (-14.0, 9.0)]
    assert measure.gain_change_at(levels, -22.0) == pytest.approx(0.3, abs=1e-9)
    assert measure.gain_change_at(levels[::-1], -22.0) == pytest.approx(0.3, abs=1e-9)
    assert measure.gain_change_at([levels[1], levels[0], levels[2]], -22.0) == pytest.approx(0.3, abs=1e-9)


def test_gain_change_without_the_named_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_change_at([(-40.0, 10.0), (-20.0, 9.7), (-14.0, 9.0)], -22.0)


# BAD INPUT
def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"))


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "conv.dat"
    path.write_text("time v(if_p)\n0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "conv.dat"
    path.write_text("time v(if_p) v(if_n)\n0 1 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path))


def test_window_not_covered_fails():
    record = mixer_record()
    with pytest.raises(measure.MeasureError):
        measure.gain_db(record, 100e-9 + measure.WINDOW + 300e-9)


def test_frequency_off_bin_fails():
    record = mixer_record()
    with pytest.raises(measure.MeasureError):
        measure.phasor(record["time"], record["v(if_p)"], 7e6, T_END)


def test_bench_entry_prints_figures(tmp_path):
    write_record(tmp_path / "conv.dat", mixer_record())
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    result = subprocess.run([sys.executable, script, "conv"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(7.96, abs=0.01)
    assert float(figures["s11_db"]) == pytest.approx(20 * math.log10(abs(0.2 + 0.1j)), abs=0.01)


def test_compression_entry_prints_figures(tmp_path):
    # four 220 ns levels with gains of 10, 9.8, 9.0 and 6.0 dB
    time = np.arange(0.0, 900e-9 + 4e-12, 4e-12)
    emf_peaks = [6.325e-3, 50.24e-3, 126.2e-3, 251.8e-3]
    gains = [10.0, 9.8, 9.0, 6.0]
    level = np.minimum((np.maximum(time - 20e-9, 0) // 220e-9).astype(int), 3)
    emf = np.array(emf_peaks)[level]
    pin = emf / 2
    out = pin * 10 ** (np.array(gains)[level] / 20)
    write_record(tmp_path / "p1db.dat", {
        "time": time,
        "v(rf_in)": pin * np.sin(2 * np.pi * F_RF * time),
        "v(rf_emf)": emf * np.sin(2 * np.pi * F_RF * time),
        "v(if_p)": 0.9 + out / 2 * np.cos(2 * np.pi * F_IF * time),
        "v(if_n)": 0.9 - out / 2 * np.cos(2 * np.pi * F_IF * time),
    })
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    result = subprocess.run([sys.executable, script, "p1db", "240e-9", "460e-9", "680e-9", "900e-9"],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["level1_pin_dbm"]) == pytest.approx(-22.0, abs=0.05)
    assert float(figures["gain_change_22dbm_db"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["ip1db_dbm"]) == pytest.approx(-14.0, abs=0.1)


def test_bench_entry_without_record_exits_nonzero(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    result = subprocess.run([sys.executable, script, "conv"], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# SHORT BENCH
def short_record(if_amplitude=0.05, rf_amplitude=0.02, t_end=60e-9):
    rng = np.random.default_rng(11)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 5e-12, size=30000))))
    time = time[time <= t_end + 5e-12]
    baseband = if_amplitude * np.cos(2 * np.pi * measure.SHORT_F_IF * time + 0.4)
    ripple = 0.03 * np.sin(2 * np.pi * 2.4e9 * time) + 0.02 * np.cos(2 * np.pi * 4.8e9 * time)
    return {
        "time": time,
        "v(rf_in)": 0.3 + rf_amplitude * np.sin(2 * np.pi * measure.SHORT_F_RF * time)
                    + 0.01 * np.sin(2 * np.pi * 1.2e9 * time),
        "v(if_p)": 0.85 + 0.004 + baseband / 2 + ripple,
        "v(if_n)": 0.85 - baseband / 2 + ripple,
    }


def run_short(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    return subprocess.run([sys.executable, script, "mix_short"], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_short_entry_prints_known_gain(tmp_path):
    write_record(tmp_path / "mix_short.dat", short_record())
    result = run_short(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.01)


def test_short_gain_follows_the_if_amplitude():
    record = short_record(if_amplitude=0.1)
    gain = measure.gain_db(record, 60e-9, measure.SHORT_F_RF, measure.SHORT_F_IF, measure.SHORT_WINDOW)
    assert gain == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.01)


def test_short_record_shorter_than_window_fails():
    record = short_record(t_end=30e-9)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(record, 30e-9, measure.SHORT_F_RF, measure.SHORT_F_IF, measure.SHORT_WINDOW)


def test_short_entry_without_record_exits_nonzero(tmp_path):
    result = run_short(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_short_entry_with_garbled_record_exits_nonzero(tmp_path):
    (tmp_path / "mix_short.dat").write_text("time v(rf_in) v(if_p) v(if_n)\n0 0.3 0.85 0.85\n1e-9 0.3 nan? 0.85\n")
    result = run_short(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
