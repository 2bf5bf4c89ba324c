import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "startup"
FIGURE = re.compile(r"^[a-z_]+ = -?[0-9.]+(e[+-]?[0-9]+)?$")

CHANNEL1 = 2.41e9
CHANNEL2 = 2.47e9
IF = 30e6


def run(directory, *args, env_dir=None):
    env = dict(os.environ)
    env["SIGNOFF_DIR"] = str(env_dir if env_dir is not None else directory)
    result = subprocess.run([sys.executable, "-m", "subtank.measure", *args],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines and all(FIGURE.match(line) for line in lines), result.stdout
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def fails(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error" in result.stderr and words in result.stderr, result.stderr


def grid(stop, step, seed):
    """Non-uniform time points from 0 to `stop`, steps between 0.5 and 1.5 times `step`."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write(path, names, *columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.15e", header=" ".join(names), comments="")


# RF

def write_rf(path, time, tone, rf_amplitude, if_amplitude, dc, stray=0.0):
    """Pin tone plus a stray tone at the other channel, and an IF with DC and a 60 MHz spur.

    Before 80 ns the IF carries a 0.5 V step, which the window must leave out.
    """
    stray_tone = CHANNEL2 if tone == CHANNEL1 else CHANNEL1
    pin = (rf_amplitude * np.cos(2 * math.pi * tone * time + 0.3)
           + stray * np.sin(2 * math.pi * stray_tone * time))
    ifd = (if_amplitude * np.sin(2 * math.pi * IF * time - 1.1)
           + 0.4 * if_amplitude * np.cos(2 * math.pi * 2 * IF * time) + dc)
    ifd = np.where(time < 80e-9, ifd + 0.5, ifd)
    write(path, ("time", "pin", "ifd"), time, pin, ifd)


def make_rf(directory, step=3e-12, dc=3e-3, dc_other=-2e-3, tone=CHANNEL1):
    other = CHANNEL2 if tone == CHANNEL1 else CHANNEL1
    write_rf(directory / "rf_sel.txt", grid(400e-9, step, 1), tone, 100e-6, 20e-3, dc,
             stray=300e-6)
    write_rf(directory / "rf_oth.txt", grid(400e-9, step, 2), other, 100e-6, 0.4e-3, dc_other,
             stray=50e-6)
    return ["rf", "--tone", str(tone), "--other", str(other)]


def test_rf_gain_on_non_uniform_grid(tmp_path):
    values = figures(run(tmp_path, *make_rf(tmp_path)))
    assert values["gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert values["gain_other_db"] == pytest.approx(20 * math.log10(4), abs=0.01)
    assert values["rejection_db"] == pytest.approx(20 * math.log10(50), abs=0.02)
    assert values["if_mv"] == pytest.approx(20.0, abs=0.01)
    assert values["dc_mv"] == pytest.approx(3.0, abs=0.01)


def test_rf_channel_two(tmp_path):
    values = figures(run(tmp_path, *make_rf(tmp_path, tone=CHANNEL2)))
    assert values["gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert values["rejection_db"] == pytest.approx(20 * math.log10(50), abs=0.02)


def test_rf_dir_overrides_environment(tmp_path):
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    args = make_rf(run_dir, step=20e-12)
    values = figures(run(tmp_path, "--dir", str(run_dir), *args, env_dir=tmp_path))
    assert values["if_mv"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("dc, dc_other", [(9.9e-3, 0.0), (-9.9e-3, 9.9e-3)])
def test_rf_dc_just_under_limit(tmp_path, dc, dc_other):
    values = figures(run(tmp_path, *make_rf(tmp_path, step=20e-12, dc=dc, dc_other=dc_other)))
    assert values["dc_mv"] == pytest.approx(dc * 1e3, abs=0.01)


@pytest.mark.parametrize("dc, dc_other", [(10.1e-3, 0.0), (-10.1e-3, 0.0), (0.0, 10.1e-3),
                                          (0.0, -10.1e-3)])
def test_rf_dc_just_over_limit(tmp_path, dc, dc_other):
    fails(run(tmp_path, *make_rf(tmp_path, step=20e-12, dc=dc, dc_other=dc_other)),
          "differential DC")


def test_rf_window_longer_than_data(tmp_path):
    args = make_rf(tmp_path, step=20e-12)
    fails(run(tmp_path, *args, "--window", "500e-9"), "longer than")


def test_rf_missing_other_run(tmp_path):
    args = make_rf(tmp_path, step=20e-12)
    (tmp_path / "rf_oth.txt").unlink()
    fails(run(tmp_path, *args), "rf_oth.txt does not exist")


def test_rf_missing_column(tmp_path):
    args = make_rf(tmp_path, step=20e-12)
    time = grid(400e-9, 20e-12, 3)
    write(tmp_path / "rf_sel.txt", ("time", "pin"), time, np.zeros_like(time))
    fails(run(tmp_path, *args), "no column ifd")


def test_rf_selected_tone_alone(tmp_path):
    args = make_rf(tmp_path)[:3]
    (tmp_path / "rf_oth.txt").unlink()
    values = figures(run(tmp_path, *args))
    assert values["gain_db"] == pytest.approx(20 * math.log10(200), abs=0.01)
    assert "rejection_db" not in values and "gain_other_db" not in values


def test_rf_selected_tone_alone_still_needs_its_run(tmp_path):
    args = make_rf(tmp_path, step=20e-12)[:3]
    (tmp_path / "rf_sel.txt").unlink()
    fails(run(tmp_path, *args), "rf_sel.txt does not exist")


# SETTLE

def write_settle(path, time, det, pre=(0.1, 0.3), fast=(0.2, 0.4), supply=1.2):
    """Detector output, with PRE and SERVO_FAST high over the given shares of the run."""
    def pulse(share):
        return np.where((time > share[0] * time[-1]) & (time < share[1] * time[-1]), supply, 0.0)

    write(path, ("time", "det", "pre", "fast", "vdd"), time, det, pulse(pre), pulse(fast),
          np.full_like(time, supply))


def exponential(time, enable, final, tau):
    return np.where(time > enable, final * (1 - np.exp(-(time - enable) / tau)), 0.0)


@pytest.mark.parametrize("final", [0.3, -0.3])
def test_settle_exponential(tmp_path, final):
    time = grid(12e-6, 2e-9, 4)
    write_settle(tmp_path / "startup.txt", time, exponential(time, 0.1e-6, final, 0.5e-6))
    values = figures(run(tmp_path, "settle", "--enable", "0.1e-6"))
    assert values["settle_us"] == pytest.approx(0.5 * math.log(100), abs=2e-3)
    assert values["final_mv"] == pytest.approx(final * 1e3, abs=0.01)


def test_settle_band_and_file(tmp_path):
    time = grid(12e-6, 2e-9, 5)
    det = 0.2 + 0.1 * np.exp(-np.maximum(time - 1e-6, 0) / 0.4e-6)  # from above
    write_settle(tmp_path / "other.txt", time, det)
    values = figures(run(tmp_path, "settle", "--enable", "1e-6", "--file", "other.txt",
                         "--band", "0.05"))
    assert values["settle_us"] == pytest.approx(0.4 * math.log(0.1 / (0.05 * 0.2)), abs=2e-3)
    assert values["final_mv"] == pytest.approx(200.0, abs=0.01)


def test_settle_takes_the_last_excursion(tmp_path):
    time = grid(12e-6, 2e-9, 6)
    det = exponential(time, 0.1e-6, 0.3, 0.2e-6)
    det = np.where((time > 5e-6) & (time < 5.5e-6), 0.35, det)
    write_settle(tmp_path / "startup.txt", time, det)
    values = figures(run(tmp_path, "settle", "--enable", "0.1e-6"))
    assert values["settle_us"] == pytest.approx(5.5 - 0.1, abs=0.01)


def test_settle_final_is_mean_of_last_100ns(tmp_path):
    time = grid(12e-6, 2e-9, 10)
    det = 0.3 + 1e4 * (time - 12e-6)  # 10 mV/us, so the final mean is 0.5 mV below the end
    write_settle(tmp_path / "startup.txt", time, det)
    values = figures(run(tmp_path, "settle", "--enable", "0.1e-6"))
    assert values["final_mv"] == pytest.approx(299.5, abs=0.01)
    assert values["settle_us"] == pytest.approx(12 - 0.35 - 0.1, abs=0.01)


def test_settle_never_leaves(tmp_path):
    time = grid(12e-6, 2e-9, 7)
    det = np.where(time < 0.1e-6, 1.0, 0.25)
    write_settle(tmp_path / "startup.txt", time, det)
    values = figures(run(tmp_path, "settle", "--enable", "0.2e-6"))
    assert values["settle_us"] == 0
    assert values["final_mv"] == pytest.approx(250.0, abs=1e-6)


def test_settle_still_moving_at_the_end(tmp_path):
    time = grid(2e-6, 2e-9, 8)
    det = np.sin(2 * math.pi * 17e6 * time)
    write_settle(tmp_path / "startup.txt", time, det)
    fails(run(tmp_path, "settle", "--enable", "0.1e-6"), "not settled")


def test_settle_enable_outside_data(tmp_path):
    time = grid(2e-6, 2e-9, 9)
    write_settle(tmp_path / "startup.txt", time, exponential(time, 0.1e-6, 0.3, 0.1e-6))
    fails(run(tmp_path, "settle", "--enable", "3e-6"), "outside the data")


def test_settle_pre_falls_before_fast_mode_ends():
    values = figures(run(CASES / "pre_first", "settle", "--enable", "0.1e-6"))
    assert values["pre_fall_us"] == pytest.approx(1.055, abs=1e-6)
    assert values["fast_end_us"] == pytest.approx(1.205, abs=1e-6)
    assert values["settle_us"] == pytest.approx(0.2 * math.log(0.22 / 0.003), abs=2e-3)


def test_settle_pre_falls_after_fast_mode_ends():
    fails(run(CASES / "pre_late", "settle", "--enable", "0.1e-6"),
          "PRE falls 1.305 us after the enable pin, 100 ns after the servo's fast mode ends (1.205 us)")


@pytest.mark.parametrize("pre, fast, words", [
    ((0.1, 1.1), (0.2, 0.4), "PRE is still high at the end"),
    ((0.1, 0.3), (0.2, 1.1), "SERVO_FAST is still high at the end"),
    ((1.1, 1.2), (0.2, 0.4), "PRE never rises"),
    ((0.1, 0.3), (0.0, 0.0), "SERVO_FAST never rises"),
])
def test_settle_pre_or_fast_without_a_fall(tmp_path, pre, fast, words):
    time = grid(12e-6, 2e-9, 11)
    write_settle(tmp_path / "startup.txt", time, exponential(time, 0.1e-6, 0.3, 0.5e-6),
                 pre=pre, fast=fast)
    fails(run(tmp_path, "settle", "--enable", "0.1e-6"), words)


def test_settle_without_pre_fails(tmp_path):
    time = grid(12e-6, 2e-9, 12)
    write(tmp_path / "startup.txt", ("time", "det"), time, exponential(time, 0.1e-6, 0.3, 0.5e-6))
    fails(run(tmp_path, "settle", "--enable", "0.1e-6"), "no column pre, fast, vdd")


# EYE

def write_eye(path, levels):
    """Flat levels around 1, 2, 3 and 4 us, joined by ramps."""
    time = np.array([0.0, 0.5, 1.2, 1.5, 2.2, 2.5, 3.2, 3.5, 4.2, 5.0]) * 1e-6
    det = [0.0, levels[0], levels[0], levels[1], levels[1], levels[2], levels[2],
           levels[3], levels[3], 0.0]
    write(path, ("time", "det"), time, np.array(det))


BITS = "1e-6:1,2e-6:0,3e-6:1,4e-6:0"


@pytest.mark.parametrize("levels", [(0.15, 0.01, 0.12, 0.03), (0.12, 0.03, 0.15, 0.01)])
def test_eye_worst_one_and_zero(tmp_path, levels):
    write_eye(tmp_path / "eye.txt", levels)
    values = figures(run(tmp_path, "eye", "--bits", BITS))
    assert values["eye_mv"] == pytest.approx(90.0, abs=1e-6)
    assert values["one_mv"] == pytest.approx(120.0, abs=1e-6)
    assert values["zero_mv"] == pytest.approx(30.0, abs=1e-6)


def test_eye_closed_is_negative(tmp_path):
    write_eye(tmp_path / "eye.txt", (0.02, 0.05, 0.04, 0.01))
    values = figures(run(tmp_path, "eye", "--bits", BITS))
    assert values["eye_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_eye_interpolates_between_samples(tmp_path):
    write(tmp_path / "eye.txt", ("time", "det"), np.array([0.0, 2e-6, 4e-6]),
          np.array([0.0, 0.2, 0.0]))
    values = figures(run(tmp_path, "eye", "--bits", "0.5e-6:1,3.5e-6:0"))
    assert values["one_mv"] == pytest.approx(50.0, abs=1e-9)
    assert values["zero_mv"] == pytest.approx(50.0, abs=1e-9)
    assert values["eye_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bits, words", [
    ("1e-6:1,3e-6:1", "one one and one zero"),
    ("2e-6:0", "one one and one zero"),
    ("1e-6:1,6e-6:0", "outside the data"),
    ("1e-6-1,2e-6:0", "TIME:VALUE"),
    ("1e-6:2,2e-6:0", "0 or 1"),
])
def test_eye_bad_bits(tmp_path, bits, words):
    write_eye(tmp_path / "eye.txt", (0.15, 0.01, 0.12, 0.03))
    fails(run(tmp_path, "eye", "--bits", bits), words)


# BROKEN FILES

GOOD = "time det\n0 0.1\n1e-6 0.2\n2e-6 0.1\n3e-6 0.0\n"


@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("\n\n", "is empty"),
    ("time det\n", "fewer than two samples"),
    ("time other\n0 1\n1e-6 2\n", "no column det"),
    ("time det\n0 0.1\n1e-6 x\n2e-6 0.1\n", "line 3 is not numeric"),
    ("time det\n0 0.1\n1e-6\n2e-6 0.1\n", "line 3 has 1 fields"),
    ("time det\n0 0.1\n1e-6 nan\n2e-6 0.1\n", "NaN"),
    ("time det\n0 0.1\n1e-6 0.2\n1e-6 0.1\n", "does not increase"),
    ("time det\n0 0.1\n2e-6 0.2\n1e-6 0.1\n", "does not increase"),
    ("\x00\x81garbage\xff", "cannot read"),
])
def test_broken_files_fail(tmp_path, text, words):
    (tmp_path / "eye.txt").write_bytes(text.encode("latin-1"))
    fails(run(tmp_path, "eye", "--bits", "0.5e-6:1,1.5e-6:0"), words)


def test_good_file_passes(tmp_path):
    (tmp_path / "eye.txt").write_text(GOOD)
    values = figures(run(tmp_path, "eye", "--bits", "1e-6:1,2e-6:0"))
    assert values["eye_mv"] == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("mode", [["eye", "--bits", "1e-6:1,2e-6:0"],
                                  ["settle", "--enable", "0.1e-6"],
                                  ["rf", "--tone", "2.41e9", "--other", "2.47e9"]])
def test_missing_file_fails(tmp_path, mode):
    fails(run(tmp_path, *mode), "does not exist")


def test_no_run_folder(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "subtank.measure", "eye", "--bits",
                             "1e-6:1,2e-6:0"], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    fails(result, "no run folder")
