import numpy as np
import pytest

from benches import channel_post

CORNER = 1.6e9
TAU = 1 / (2 * np.pi * CORNER)
START, WIDTH, HEIGHT, BASE = 1e-9, 500e-12, 2.0, 0.3


def low_pass():
    frequency = np.arange(5001) * 100e6
    return frequency, 1 / (1 + 1j * frequency / CORNER)


def rectangle(time):
    return BASE + HEIGHT * ((time >= START) & (time < START + WIDTH))


def analytic(time):
    def step(at):
        return np.where(time >= at, 1 - np.exp(-(time - at) / TAU), 0.0)
    return 0.5 * HEIGHT * (step(START) - step(START + WIDTH))


def test_low_pass_pulse_matches_analytic():
    frequency, s21 = low_pass()
    time = np.arange(0, 10e-9 + 1e-15, 0.25e-12)
    grid, predicted = channel_post.far_end(frequency, s21, time, rectangle(time))
    assert grid[1] - grid[0] == pytest.approx(1e-12)
    assert np.max(np.abs(predicted - analytic(grid))) < 0.01 * np.max(analytic(grid))


def test_pulse_error_small_for_true_response_and_catches_factor_two():
    frequency, s21 = low_pass()
    time = np.arange(0, 10e-9 + 1e-15, 0.25e-12)
    far = 0.77 + analytic(time)
    good = channel_post.pulse_error(frequency, s21, time, rectangle(time), far)
    assert good["error_pct"] < 1
    assert good["peak"] == pytest.approx(0.5 * HEIGHT * (1 - np.exp(-WIDTH / TAU)), rel=0.01)
    assert good["peak_time"] == pytest.approx(START + WIDTH, abs=2e-12)
    assert good["delay"] == pytest.approx(WIDTH / 2, abs=2e-12)
    assert channel_post.pulse_error(frequency, 2 * s21, time, rectangle(time), far)["error_pct"] > 90
    assert channel_post.pulse_error(frequency, s21, time, rectangle(time), 0.77 + 2 * analytic(time))["error_pct"] > 40
    assert channel_post.pulse_error(frequency, -s21, time, rectangle(time), far)["error_pct"] > 190


def test_record_shorter_than_s21_window_raises():
    frequency, s21 = low_pass()
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        channel_post.far_end(frequency, s21, time, rectangle(time))


def test_s21_not_from_zero_raises():
    frequency, s21 = low_pass()
    time = np.arange(0, 11e-9, 1e-12)
    with pytest.raises(ValueError):
        channel_post.far_end(frequency[1:], s21[1:], time, rectangle(time))


def test_worst_in_both_orders():
    assert channel_post.worst({"long": {"error_pct": 3.0}, "short": {"error_pct": 1.0}}) == ("long", 3.0)
    assert channel_post.worst({"long": {"error_pct": 1.0}, "short": {"error_pct": 3.0}}) == ("short", 3.0)


def test_reads_wrdata_columns(tmp_path):
    frequency, s21 = low_pass()
    table = np.column_stack([frequency, s21.real, s21.imag, frequency, -s21.real, -s21.imag])
    np.savetxt(tmp_path / "channel_ac.txt", table)
    read_frequency, read = channel_post.read_s21(tmp_path / "channel_ac.txt")
    assert np.array_equal(read_frequency, frequency)
    assert np.allclose(read["long"], s21) and np.allclose(read["short"], -s21)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel_post.read_s21(tmp_path / "channel_ac.txt")
    with pytest.raises(FileNotFoundError):
        channel_post.read_pulses(tmp_path / "channel_tran.txt")


@pytest.mark.parametrize("text", ["Error: no such vector\n", "1 2 3\n" * 40, "nan " * 6 + "\n" + "1 " * 6 + "\n" * 40, ""])
def test_garbled_file_raises(tmp_path, text):
    (tmp_path / "channel_ac.txt").write_text(text)
    with pytest.raises(ValueError):
        channel_post.read_s21(tmp_path / "channel_ac.txt")


def test_main_fails_on_empty_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        channel_post.main()
