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


# BAND BENCH
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
BAND_F_RF = 2.36e9


def band_record(f_rf=BAND_F_RF, if_amplitude=0.05, rf_amplitude=0.02, reflection=0.3 - 0.2j):
    # the 2.405 GHz tone of mixer_record stays in, at another level and match, and must not be read
    record = mixer_record(reflection=0.1)
    time = record["time"]
    emf = 2 * rf_amplitude / abs(1 + reflection)
    pin = (emf / 2) * (1 + reflection)
    record["v(rf_in)"] = record["v(rf_in)"] + np.real(pin * np.exp(2j * np.pi * f_rf * time))
    record["v(rf_emf)"] = record["v(rf_emf)"] + np.real(emf * np.exp(2j * np.pi * f_rf * time))
    baseband = if_amplitude * np.sin(2 * np.pi * F_IF * time)
    record["v(if_p)"] = 0.854 + baseband / 2
    record["v(if_n)"] = 0.85 - baseband / 2
    return record


def band_folder(folder, record, log="rf_hz = 2.36e+09\nlo_hz = 1.17750e+09\n"):
    write_record(folder / "band.dat", record)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    "lo_start            =  3.582e-08 at=  3.582e-08\n" + log)


def run_entry(name, folder):
    return subprocess.run([sys.executable, SCRIPT, name], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_band_entry_reads_the_run_frequency(tmp_path):
    band_folder(tmp_path, band_record())
    result = run_entry("band", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.05 / 0.02), abs=0.01)
    assert float(figures["s11_db"]) == pytest.approx(20 * math.log10(abs(0.3 - 0.2j)), abs=0.01)


def test_band_gain_follows_the_if_amplitude(tmp_path):
    band_folder(tmp_path, band_record(if_amplitude=0.025))
    result = run_entry("band", tmp_path)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.025 / 0.02), abs=0.01)


def test_s11_at_a_given_frequency():
    record = band_record(reflection=-0.5)
    assert measure.s11_db(record, T_END, BAND_F_RF) == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert measure.s11_db(record, T_END) == pytest.approx(-20.0, abs=0.01)


def test_band_entry_with_lo_not_tracking_exits_nonzero(tmp_path):
    band_folder(tmp_path, band_record(), log="rf_hz = 2.36e+09\nlo_hz = 1.2e+09\n")
    result = run_entry("band", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_band_entry_without_lo_figure_exits_nonzero(tmp_path):
    band_folder(tmp_path, band_record(), log="rf_hz = 2.36e+09\n")
    result = run_entry("band", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_band_entry_without_log_exits_nonzero(tmp_path):
    write_record(tmp_path / "band.dat", band_record())
    result = run_entry("band", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_band_frequency_off_bin_fails(tmp_path):
    band_folder(tmp_path, band_record(), log="rf_hz = 2.4835e+09\nlo_hz = 1.23925e+09\n")
    result = run_entry("band", tmp_path)
    assert result.returncode != 0
    assert "bin" in result.stderr


def test_figures_keep_the_last_value_and_skip_words(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("rf_hz = 1e9\nnote = none\nrf_hz = 2.36e+09\n")
    assert measure.read_figures(str(path)) == {"rf_hz": 2.36e9}


def test_figure_that_is_not_finite_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("lo_hz = nan\n")
    with pytest.raises(measure.MeasureError):
        measure.figure(measure.read_figures(str(path)), "lo_hz", str(path))


# LO LEAK BENCH
LEAK_END = 37e-9


def leak_record(amplitudes=(1e-3, 1e-4, 5e-4), t_end=LEAK_END):
    rng = np.random.default_rng(5)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 5e-12, size=15000))))
    time = time[time <= t_end + 3e-12]
    value = np.zeros_like(time) + 2e-3
    for order, amplitude in zip((1, 2, 4), amplitudes):
        value += amplitude * np.cos(2 * np.pi * order * measure.F_LO * time + 0.3 * order)
    # the third harmonic is left out of the figures
    value += 3e-3 * np.sin(2 * np.pi * 3 * measure.F_LO * time)
    return {"time": time, "v(rf_in)": value}


def test_leak_of_known_tones():
    leak = measure.leak_dbm(leak_record(), LEAK_END)
    # 1 mV peak in 50 ohm is 10 nW, -50 dBm
    assert leak["lo"] == pytest.approx(-50.0, abs=0.01)
    assert leak["2lo"] == pytest.approx(-70.0, abs=0.01)
    assert leak["4lo"] == pytest.approx(-50.0 + 20 * math.log10(0.5), abs=0.01)


def test_leak_entry_prints_figures(tmp_path):
    write_record(tmp_path / "lo_leak.dat", leak_record(amplitudes=(1e-4, 1e-3, 1e-5)))
    result = run_entry("lo_leak", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["leak_lo_dbm"]) == pytest.approx(-70.0, abs=0.01)
    assert float(figures["leak_2lo_dbm"]) == pytest.approx(-50.0, abs=0.01)
    assert float(figures["leak_4lo_dbm"]) == pytest.approx(-90.0, abs=0.05)


def test_leak_record_shorter_than_window_fails():
    record = leak_record(t_end=15e-9)
    with pytest.raises(measure.MeasureError):
        measure.leak_dbm(record, 15e-9)


def test_leak_entry_without_record_exits_nonzero(tmp_path):
    result = run_entry("lo_leak", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_power_of_no_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.power_dbm(0.0)


# DATASHEET PLOTS
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots as plots  # noqa: E402

PLOTS = os.path.join(os.path.dirname(__file__), "..", "tools", "datasheet_plots.py")


def trim_record(offsets_mv=(-1.5, 26.0, 12.5, 5.7, 2.2, 0.4, -0.5), codes=(32, 48, 40, 36, 34, 33, 32)):
    rng = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(2e-12, 8e-12, size=40000))))
    time = time[time <= 150e-9]
    phase = (time - 5e-9) % 20e-9
    clock = np.where(time < 5e-9, 0.0, np.clip(phase / 100e-12, 0, 1) * np.clip((10e-9 - phase) / 100e-12 + 1, 0, 1)) * 1.2
    # the code follows each clock edge by 0.2 ns
    period = np.clip(((time - 5.2e-9) // 20e-9).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[period]
    # ripple of whole LO cycles averages out
    difference = np.array(offsets_mv)[period] * 1e-3 + 0.01 * np.sin(2 * np.pi * measure.F_LO * time)
    record = {"time": time, "v(trim_clk)": clock, "v(if_p)": 0.9 + difference / 2, "v(if_n)": 0.9 - difference / 2,
              "v(done)": np.where(time > 125.2e-9, 1.2, 0.0)}
    for bit in range(6):
        record[f"v(c{bit})"] = np.where((code >> bit) & 1, 1.2, 0.0)
    return record


def test_trim_periods_read_code_and_settled_offset():
    periods, done_at, code = plots.trim_periods(trim_record())
    assert [value for _, _, value, _ in periods] == [32, 48, 40, 36, 34, 33, 32]
    assert [settled * 1e3 for _, _, _, settled in periods] == pytest.approx([-1.5, 26.0, 12.5, 5.7, 2.2, 0.4, -0.5], abs=0.01)
    assert periods[0][0] == pytest.approx(5.05e-9, abs=0.01e-9)
    assert periods[0][1] - periods[0][0] == pytest.approx(20e-9, abs=1e-12)
    assert done_at == pytest.approx(125.2e-9, abs=0.01e-9)


def test_trim_code_bit_order():
    periods, _, _ = plots.trim_periods(trim_record(codes=(1, 2, 4, 8, 16, 32, 3)))
    assert [value for _, _, value, _ in periods] == [1, 2, 4, 8, 16, 32, 3]


def test_trim_record_without_done_fails():
    record = trim_record()
    record["v(done)"] = np.zeros_like(record["time"])
    with pytest.raises(plots.PlotError):
        plots.trim_periods(record)


def test_trim_record_without_a_bit_fails():
    record = trim_record()
    del record["v(c3)"]
    with pytest.raises(plots.PlotError):
        plots.trim_periods(record)


def test_lo_cycle_means_remove_the_lo():
    time = np.linspace(0, 10 / measure.F_LO, 20001)
    starts, means = plots.lo_cycle_means(time, 0.3 + 0.2 * np.sin(2 * np.pi * measure.F_LO * time) + time * 1e6)
    assert len(starts) == 10
    assert means[0] == pytest.approx(0.3 + 0.5e6 / measure.F_LO, abs=1e-6)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-9, 11)
    assert plots.window_mean(time, time * 2, 0, 1e-9) == pytest.approx(1e-9, rel=1e-9)
    with pytest.raises(plots.PlotError):
        plots.window_mean(time, time, 0.5e-9, 2e-9)


VALUES_HEAD = "row,where,value,unit,netlist\n"


def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text(VALUES_HEAD + "".join(line + "\n" for line in lines))
    return str(path)


def test_values_read_samples_by_number(tmp_path):
    path = values_file(tmp_path, ["conversion_gain,tt,14.7,dB,schematic", "offset_before_trim,tt sample 2,1.8,mV,schematic",
                                  "offset_before_trim,tt sample 1,3.2,mV,schematic", "trim_residual,fast_hot sample 1,0.5,mV,schematic"])
    rows = plots.read_values(path)
    assert plots.samples_at(rows, "offset_before_trim", "tt", path) == {1: 3.2, 2: 1.8}
    assert plots.samples_at(rows, "trim_residual", "fast_hot", path) == {1: 0.5}
    with pytest.raises(plots.PlotError):
        plots.samples_at(rows, "trim_residual", "slow_cold", path)


def test_values_in_another_unit_fail(tmp_path):
    path = values_file(tmp_path, ["offset_after_trim,tt sample 1,0.0005,V,schematic"])
    with pytest.raises(plots.PlotError):
        plots.read_values(path)


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["offset_after_trim,tt sample 1,0.4x,mV,schematic"])
    with pytest.raises(plots.PlotError):
        plots.read_values(path)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_values(str(tmp_path / "values.csv"))


def test_spread_in_either_order():
    assert plots.spread([0.3, 1.9, 0.1]) == (0.1, 1.9)
    assert plots.spread([1.9, 0.1, 0.3]) == (0.1, 1.9)


def test_model_curve_is_read_and_sorted(tmp_path):
    path = tmp_path / "compression_tt.csv"
    path.write_text("pin_dbm,gain_db\n-10,13.0\n-40,14.8\n")
    assert plots.read_model_curve(str(path)) == [(-40.0, 14.8), (-10.0, 13.0)]
    path.write_text("pin_dbm,gain_db\n-40,14.8\n-10,\n")
    with pytest.raises(plots.PlotError):
        plots.read_model_curve(str(path))
    path.write_text("power,gain\n-40,14.8\n-10,13\n")
    with pytest.raises(plots.PlotError):
        plots.read_model_curve(str(path))


CELLS = {"extracted": "* balun, extracted by Magic\n.subckt balun a\n.ends\n* quad, extracted by Magic\n* if_load, extracted by Magic\n",
         "schematic": "* balun\n.subckt balun a\n.ends\n* quad\n* if_load\n"}


def fake_run(place, corner, figures, cells="extracted", log="run.log"):
    place.mkdir(parents=True)
    (place / "cells.spice").write_text(CELLS[cells])
    (place / log).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_netlist_kind(tmp_path):
    fake_run(tmp_path / "a", "tt", {}, "extracted")
    fake_run(tmp_path / "b", "tt", {}, "schematic")
    assert plots.netlist_kind([str(tmp_path / "a")]) == "extracted core"
    assert plots.netlist_kind([str(tmp_path / "b")]) == "schematic"
    with pytest.raises(plots.PlotError):
        plots.netlist_kind([str(tmp_path / "a"), str(tmp_path / "b")])
    with pytest.raises(plots.PlotError):
        plots.netlist_kind([str(tmp_path)])


def test_corner_from_run_folder_name():
    assert plots.corner_of("spec/band/slow_cold_frf_2360000000.0") == "slow_cold"
    assert plots.corner_of("spec/trim/fast_hot_sample_3") == "fast_hot"
    assert plots.corner_of("spec/lo_leak/tt/") == "tt"
    for name in ("fast_hot_low", "fast_hot_low_frf_2.4e9", "ss"):
        with pytest.raises(plots.PlotError):
            plots.corner_of(f"spec/band/{name}")


def band_runs(folder, leave_out=None):
    for corner in plots.CORNERS:
        for number, f_rf in enumerate(plots.BAND_RF_HZ):
            if (corner, f_rf) == leave_out:
                continue
            place = folder / "spec" / "band" / f"{corner}_frf_{f_rf}"
            fake_run(place, corner, {"rf_hz": f"{f_rf:.10e}", "lo_hz": (f_rf - 5e6) / 2})
            (place / "post.log").write_text(f"gain_db = {14 + number / 10}\ns11_db = {-10 - number}\n")


def test_band_table_of_all_runs(tmp_path):
    band_runs(tmp_path)
    table, places = plots.band_table(str(tmp_path))
    assert len(places) == 15
    assert table[("slow_cold", 2.44e9)] == (14.3, -13.0)


def test_band_table_with_a_missing_run_fails(tmp_path):
    band_runs(tmp_path, leave_out=("fast_hot", 2.48e9))
    with pytest.raises(plots.PlotError, match="fast_hot 2.480"):
        plots.band_table(str(tmp_path))


def test_compression_points_need_every_level(tmp_path):
    figures = {f"level{index}_{part}": -40 + index for index in range(4) for part in ("pin_dbm", "gain_db")}
    for corner in plots.CORNERS:
        fake_run(tmp_path / "spec" / "p1db" / corner, corner, figures | {"ip1db_dbm": -11.2}, log="post.log")
    points, _ = plots.compression_points(str(tmp_path))
    assert points["tt"][1] == -11.2
    (tmp_path / "spec" / "p1db" / "fast_hot" / "post.log").write_text("level0_pin_dbm = -40\n")
    with pytest.raises(plots.PlotError):
        plots.compression_points(str(tmp_path))


def test_leak_runs_need_every_figure(tmp_path):
    place = tmp_path / "spec" / "lo_leak" / "tt_sample_1"
    fake_run(place, "tt", {"leak_lo_dbm": -94.2, "leak_2lo_dbm": -97.6, "leak_4lo_dbm": -43.6}, log="post.log")
    found, _ = plots.leak_runs(str(tmp_path), r"tt_sample_\d+")
    assert found["tt_sample_1"]["leak_4lo_dbm"] == -43.6
    (place / "post.log").write_text("leak_lo_dbm = -94.2\nleak_2lo_dbm = -97.6\n")
    with pytest.raises(plots.PlotError):
        plots.leak_runs(str(tmp_path), r"tt_sample_\d+")


@pytest.mark.parametrize("plot", ["band", "compression", "offset", "trim", "lo-leak"])
def test_plot_without_run_folder_exits_nonzero(tmp_path, plot):
    result = subprocess.run([sys.executable, PLOTS, plot, str(tmp_path / "none"), str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "datasheet_plots.py:" in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "out.png").exists()


# TWO TONES
def two_tone_record(tone_emf=0.02, fundamentals=(0.04, 0.03), im3=(4e-4, 3e-5), im2=4e-5):
    time = time_grid()
    rf = sum(tone_emf * np.cos(2 * np.pi * f * time + 0.2) for f in measure.TONE_RF)
    out = 0.003 + 0.02 * np.sin(2 * np.pi * 2.4e9 * time)
    for frequency, amplitude in zip(measure.TONE_IF + measure.IM3_IF, fundamentals + im3):
        out = out + amplitude * np.cos(2 * np.pi * frequency * time + 0.7)
    out = out + im2 * np.sin(2 * np.pi * measure.IM2_IF * time)
    return {"time": time, "v(rf_emf)": rf, "v(rf_in)": rf / 2,
            "v(if_p)": 0.85 + out / 2, "v(if_n)": 0.85 - out / 2}


def test_intermod_of_known_products():
    figures = measure.intermod(two_tone_record(), T_END)
    # 20 mV EMF peak in 50 ohm is 1 uW available, -30 dBm
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    # 40 dB below its fundamental: IIP3 20 dB above the tone
    assert figures["iip3_low_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-30.0 + 30.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    # IM2 against the geometric mean of the fundamentals
    expected = -30.0 + 20 * math.log10(math.sqrt(0.04 * 0.03) / 4e-5)
    assert figures["iip2_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["im3_low_dbv"] == pytest.approx(20 * math.log10(4e-4), abs=0.01)
    assert figures["fundamental_high_dbv"] == pytest.approx(20 * math.log10(0.03), abs=0.01)


def test_intermod_takes_the_lower_side_in_either_order():
    low = measure.intermod(two_tone_record(im3=(4e-4, 3e-5)), T_END)
    high = measure.intermod(two_tone_record(im3=(4e-5, 3e-4)), T_END)
    assert low["iip3_dbm"] == pytest.approx(low["iip3_low_dbm"])
    assert high["iip3_dbm"] == pytest.approx(high["iip3_high_dbm"])
    assert high["iip3_dbm"] == pytest.approx(-30.0 + 20.0, abs=0.01)


def test_intermod_with_unequal_tones_fails():
    record = two_tone_record()
    record["v(rf_emf)"] = record["v(rf_emf)"] + 0.01 * np.cos(2 * np.pi * measure.TONE_RF[1] * record["time"])
    with pytest.raises(measure.MeasureError):
        measure.intermod(record, T_END)


def test_intermod_without_a_tone_fails():
    record = two_tone_record(tone_emf=0.0)
    with pytest.raises(measure.MeasureError):
        measure.intermod(record, T_END)


def test_two_tone_entry_prints_figures(tmp_path):
    write_record(tmp_path / "two_tone.dat", two_tone_record())
    result = run_entry("two_tone", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["iip3_dbm"]) == pytest.approx(-10.0, abs=0.01)


def test_two_tone_entry_without_record_exits_nonzero(tmp_path):
    result = run_entry("two_tone", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# PROBED MACRO OF THE HEADROOM BENCH
def netlist_lines(path):
    lines = []
    with open(os.path.join(os.path.dirname(__file__), "..", path)) as handle:
        for line in handle:
            line = line.split(";")[0].strip()
            if line and not line.startswith("*"):
                lines.append(" ".join(line.split()))
    return lines


def test_probed_macro_matches_the_macro():
    macro = netlist_lines("spice/spire_mix.sp")
    probed = netlist_lines("benches/spire_mix_probed.sp")
    probes = ["vprobe_da da_quad da 0", "vprobe_db db_quad db 0"]
    assert all(probe in probed for probe in probes)
    quad = "xquad vss da_quad db_quad if_p if_n p0 p90 p180 p270 quad"
    assert quad in probed
    rest = [line for line in probed if line not in probes]
    rest[rest.index(quad)] = "xquad vss da db if_p if_n p0 p90 p180 p270 quad"
    assert rest == macro
