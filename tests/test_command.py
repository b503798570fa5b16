import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args):
    done = subprocess.run([sys.executable, "-m", "measure", *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def write(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_drift_prints_its_figure(tmp_path):
    temperature = np.linspace(-20, 100, 25)
    write(tmp_path / "drift.txt", ["temp-sweep", "v(vref)"], [temperature, 0.6 * (1 - 30e-6 * temperature)])
    code, out, _ = run("drift", tmp_path / "drift.txt")
    assert code == 0
    found = figures_of(out)
    assert found["drift_ppm"] == pytest.approx(30 * 0.6 / 0.6 / (1 - 30e-6 * 40), rel=1e-3)
    assert found["slope_ppm"] < 0


def test_drift_reads_named_columns(tmp_path):
    temperature = np.linspace(-20, 100, 26)
    write(tmp_path / "drift.txt", ["temperature", "vref"], [temperature, 0.6 * (1 + 50e-6 * temperature)])
    code, out, _ = run("drift", tmp_path / "drift.txt", "--scale", "temperature", "--signal", "vref")
    assert code == 0
    found = figures_of(out)
    assert found["drift_ppm"] == pytest.approx(50 / (1 + 50e-6 * 40), rel=1e-3)
    assert found["slope_ppm"] > 0
    code, _, err = run("drift", tmp_path / "drift.txt")
    assert code != 0 and "no column temp-sweep" in err


@pytest.mark.parametrize("case", ["drift_garbled.txt", "drift_short_range.txt", "drift_missing_column.txt", "drift_truncated.txt", "no_such_file.txt"])
def test_drift_fails_on_a_bad_file(case):
    code, out, err = run("drift", CASES / case)
    assert code != 0
    assert "drift_ppm" not in out
    assert err.startswith("measure drift:")


def test_settle_prints_microseconds(tmp_path):
    time = np.linspace(0, 200e-6, 4001)
    volts = np.where(time < 10e-6, 0, 0.6 * (1 - np.exp(-(time - 10e-6) / 5e-6)))
    write(tmp_path / "ramp.txt", ["time", "v(vref)"], [time, volts])
    code, out, _ = run("settle", tmp_path / "ramp.txt", "--start", 0)
    assert code == 0
    assert figures_of(out)["settle_us"] == pytest.approx(10 + 5 * np.log(100), rel=5e-3)


def test_settle_stops_before_a_later_event(tmp_path):
    time = np.linspace(0, 300e-6, 6001)
    volts = np.where(time < 10e-6, 0, 0.6 * (1 - np.exp(-(time - 10e-6) / 5e-6)))
    volts = np.where(time >= 150e-6, 0.3, volts)
    write(tmp_path / "ramp.txt", ["time", "v(vref)"], [time, volts])
    code, out, _ = run("settle", tmp_path / "ramp.txt", "--start", 0, "--stop", 140e-6)
    assert code == 0
    assert figures_of(out)["settle_us"] == pytest.approx(10 + 5 * np.log(100), rel=5e-3)
    code, out, _ = run("settle", tmp_path / "ramp.txt", "--start", 0)
    assert code == 0 and figures_of(out)["settle_us"] == pytest.approx(150, rel=1e-3)
    for stop in (0, 400e-6):
        code, out, err = run("settle", tmp_path / "ramp.txt", "--start", 0, "--stop", stop)
        assert code != 0 and "settle_us" not in out and "stop" in err


def test_loop_fails_on_a_header_without_imaginary_parts():
    code, out, err = run("loop", CASES / "loop_odd_header.txt", CASES / "loop_odd_header.txt", "--node", "v(x)", "--current", "i(vinj)")
    assert code != 0 and "phase_margin_deg" not in out


def test_modes_levels_recovery_and_skew(tmp_path):
    time = np.linspace(0, 400e-6, 40001)
    volts = np.full_like(time, 0.6)
    off = (time >= 100e-6) & (time < 200e-6)
    volts[off] = 0.0
    back = time >= 200e-6
    volts[back] = 0.6 * (1 - np.exp(-(time[back] - 200e-6) / 4e-6))
    bump = (time >= 320e-6) & (time < 321e-6)
    volts[bump] = 0.606 + 0.0
    write(tmp_path / "modes.txt", ["time", "v(vref)"], [time, volts])
    code, out, err = run("modes", tmp_path / "modes.txt", "--level", "vref_00_v:50e-6:99e-6", "--recovery", 200e-6, 300e-6, "--skew", 315e-6, "--window", 20e-6)
    assert code == 0, err
    found = figures_of(out)
    assert found["vref_00_v"] == pytest.approx(0.6)
    assert found["recovery_us"] == pytest.approx(4 * np.log(100), rel=1e-2)
    assert found["skew_excursion_pct"] == pytest.approx(1.0, rel=1e-3)
    assert "test_excursion_pct" not in found
    code, out, _ = run("modes", tmp_path / "modes.txt", "--recovery", 200e-6, 300e-6)
    assert code != 0 and "skew_excursion_pct" not in out


def test_modes_test_changes_take_the_worst_in_their_own_window(tmp_path):
    time = np.linspace(0, 400e-6, 40001)
    volts = np.full_like(time, 0.6)
    volts[(time >= 150e-6) & (time < 151e-6)] = 0.597
    volts[(time >= 250e-6) & (time < 251e-6)] = 0.609
    volts[(time >= 370e-6) & (time < 371e-6)] = 0.5
    write(tmp_path / "modes.txt", ["time", "v(vref)"], [time, volts])
    code, out, err = run("modes", tmp_path / "modes.txt", "--recovery", 10e-6, 100e-6, "--skew", 320e-6,
                         "--test-change", 140e-6, "--test-change", 240e-6)
    assert code == 0, err
    found = figures_of(out)
    assert found["test_excursion_pct"] == pytest.approx(1.5, rel=1e-3)
    assert found["skew_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    code, out, _ = run("modes", tmp_path / "modes.txt", "--recovery", 10e-6, 100e-6, "--skew", 320e-6,
                       "--test-change", 240e-6, "--test-change", 140e-6)
    assert code == 0 and figures_of(out)["test_excursion_pct"] == pytest.approx(1.5, rel=1e-3)
    code, out, _ = run("modes", tmp_path / "modes.txt", "--recovery", 10e-6, 100e-6, "--skew", 320e-6,
                       "--test-change", 240e-6, "--test-window", 5e-6)
    assert code == 0 and figures_of(out)["test_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    code, out, _ = run("modes", tmp_path / "modes.txt", "--recovery", 10e-6, 100e-6, "--skew", 320e-6, "--test-change", 390e-6)
    assert code != 0 and "test_excursion_pct" not in out
