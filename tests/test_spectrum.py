"""Output measurement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402

PERIOD = 20e-6


def write_wave(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def tone(time, harmonics):
    phase = 2 * math.pi * time / PERIOD + 0.1
    wave = 0.7 + 0.075 * np.sin(phase)
    for order, level_db in harmonics.items():
        wave += 0.075 * 10 ** (level_db / 20) * np.sin(order * phase + 0.3 * order)
    return wave


def uneven_time(start, stop, count):
    # Transient steps are irregular, so the record is too.
    steps = 1 + 0.5 * np.sin(np.arange(count) * 1.7)
    time = np.concatenate([[0], np.cumsum(steps)])
    return start + (stop - start) * time / time[-1]


def test_thd_of_one_harmonic(tmp_path):
    time = uneven_time(0, 32e-6, 40000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": tone(time, {2: -50})})
    figures = spectrum.measure_thd(path, PERIOD, 8192)
    assert figures["thd_db"] == pytest.approx(-50, abs=0.1)
    assert figures["hd2_db"] == pytest.approx(-50, abs=0.1)
    assert figures["fundamental_mv"] == pytest.approx(75, rel=1e-3)


def test_thd_adds_harmonics_and_ignores_sixth(tmp_path):
    time = uneven_time(0, 25e-6, 40000)
    wave = tone(time, {3: -60, 5: -60, 6: -30})
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": wave})
    figures = spectrum.measure_thd(path, PERIOD, 8192)
    assert figures["thd_db"] == pytest.approx(-60 + 10 * math.log10(2), abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-60, abs=0.1)
    assert figures["hd2_db"] < -100


def test_thd_uses_the_last_period(tmp_path):
    time = uneven_time(0, 40e-6, 60000)
    wave = np.where(time < 20e-6, tone(time, {2: -20}), tone(time, {2: -70}))
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": wave})
    assert spectrum.measure_thd(path, PERIOD, 8192)["thd_db"] == pytest.approx(-70, abs=0.5)


def midscale(tmp_path, offset, ripple, current=-400e-6, drift=0.0):
    time = uneven_time(0, 5e-6, 20000)
    lsb = 0.588e-3
    out = 0.55 + offset + 256 * lsb + ripple * lsb / 2 * np.sin(2 * math.pi * time / 2e-6)
    # Drift by the given LSB in every 2 us, about the window's middle so that the mean stays put
    out += drift * lsb * (time - 4e-6) / 2e-6
    columns = {"time": time, "out": out, "vcm": np.full_like(time, 0.55 + offset), "supply": np.full_like(time, current)}
    return write_wave(tmp_path / "mid.txt", columns)


def test_residual_and_power(tmp_path):
    figures = spectrum.measure_residual(midscale(tmp_path, 0, 0.4), 2e-6, 8192, 1.2)
    assert figures["residual_lsb"] == pytest.approx(0.4, rel=0.02)
    assert figures["lsb_mv"] == pytest.approx(0.588, rel=1e-3)
    assert figures["power_mw"] == pytest.approx(0.48, rel=1e-6)


@pytest.mark.parametrize("drift", [0.3, -0.3])
def test_residual_removes_the_drift(tmp_path, drift):
    figures = spectrum.measure_residual(midscale(tmp_path, 0, 0.4, drift=drift), 2e-6, 8192, 1.2)
    assert figures["residual_lsb"] == pytest.approx(0.4, rel=0.02)
    assert figures["drift_lsb"] == pytest.approx(drift, rel=0.02)


# Keep the drift in the raw peak to peak
@pytest.mark.parametrize("drift", [0.0, 0.3, -0.3, 1.0])
def test_raw_residual_keeps_the_drift(tmp_path, drift):
    figures = spectrum.measure_residual(midscale(tmp_path, 0, 0.4, drift=drift), 2e-6, 8192, 1.2)
    phase = np.linspace(0, 1, 100001)
    # The window starts half a ripple period in, where the ripple falls
    wave = -0.2 * np.sin(2 * math.pi * phase) + drift * phase
    assert figures["residual_raw_lsb"] == pytest.approx(np.ptp(wave), rel=0.02)


def test_residual_keeps_a_ripple_that_is_not_periodic(tmp_path):
    # A step inside the window is no drift, so it stays in the residual.
    path = midscale(tmp_path, 0, 0.0)
    text = path.read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        if float(row[0]) > 4e-6:
            row[1] = f"{float(row[1]) + 0.5 * 0.588e-3:.12e}"
    path.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    figures = spectrum.measure_residual(path, 2e-6, 8192, 1.2)
    assert figures["residual_lsb"] == pytest.approx(0.5, abs=0.03)


def test_residual_follows_vcm(tmp_path):
    figures = spectrum.measure_residual(midscale(tmp_path, 0.05, 1.0), 2e-6, 8192, 1.2)
    assert figures["residual_lsb"] == pytest.approx(1.0, rel=0.02)
    assert figures["lsb_mv"] == pytest.approx(0.588, rel=1e-3)


def test_output_below_vcm_fails(tmp_path):
    path = tmp_path / "below.txt"
    time = uneven_time(0, 5e-6, 2000)
    write_wave(path, {"time": time, "out": np.full_like(time, 0.4), "vcm": np.full_like(time, 0.55),
                      "supply": np.full_like(time, -1e-4)})
    with pytest.raises(spectrum.MeasureError):
        spectrum.measure_residual(path, 2e-6, 1024, 1.2)


def test_supply_sign_is_checked(tmp_path):
    with pytest.raises(spectrum.MeasureError):
        spectrum.measure_residual(midscale(tmp_path, 0, 0.4, current=+400e-6), 2e-6, 1024, 1.2)


def test_missing_file_fails(tmp_path, capsys):
    assert spectrum.main(["thd", str(tmp_path / "absent.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time out\n0 0.5\n1e-6 x\n2e-6 0.5\n")
    assert spectrum.main(["thd", str(path)]) == 1


def test_missing_column_fails(tmp_path):
    time = uneven_time(0, 25e-6, 1000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "v": tone(time, {})})
    assert spectrum.main(["thd", str(path)]) == 1


def test_short_record_fails(tmp_path):
    time = uneven_time(0, 15e-6, 1000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": tone(time, {})})
    assert spectrum.main(["thd", str(path)]) == 1


def test_residual_needs_vdd(tmp_path):
    assert spectrum.main(["residual", str(midscale(tmp_path, 0, 0.4))]) == 1


def stepped_tone(time, levels, switches):
    """A tone whose second harmonic takes levels[0] dB until switches[0], then levels[1], and so on."""
    edges = [-np.inf, *switches, np.inf]
    wave = np.zeros_like(time)
    for level, start, stop in zip(levels, edges[:-1], edges[1:]):
        inside = (time >= start) & (time < stop)
        wave[inside] = tone(time[inside], {2: level})
    return wave


@pytest.mark.parametrize("levels", [(-40, -50, -60), (-70, -60, -50)], ids=["falling", "rising"])
def test_thd_shift_compares_whole_windows(tmp_path, levels):
    time = uneven_time(0, 60e-6, 90000)
    wave = stepped_tone(time, levels, [20e-6, 40e-6])
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": wave})
    figures = spectrum.measure_thd(path, PERIOD, 8192, shift=20e-6)
    assert figures["thd_db"] == pytest.approx(levels[2], abs=0.1)
    assert figures["thd_earlier_db"] == pytest.approx(levels[1], abs=0.1)
    assert figures["thd_shift_db"] == pytest.approx(10, abs=0.15)


@pytest.mark.parametrize("switch, moved", [(21.5e-6, True), (22.5e-6, False)], ids=["inside", "outside"])
def test_thd_shift_reaches_back_2us(tmp_path, switch, moved):
    # The record ends at 43 us, so the earlier window starts at 21 us.
    time = uneven_time(0, 43e-6, 60000)
    wave = stepped_tone(time, (-40, -60), [43e-6 - switch])
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": wave})
    figures = spectrum.measure_thd(path, PERIOD, 8192, shift=2e-6)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.1)
    if moved:
        assert figures["thd_shift_db"] > 1
    else:
        assert figures["thd_shift_db"] < 0.01


def test_shift_past_the_record_fails(tmp_path):
    time = uneven_time(0, 21e-6, 2000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": tone(time, {2: -50})})
    assert spectrum.main(["thd", str(path), "--shift", "2e-6"]) == 1
    assert spectrum.main(["thd", str(path)]) == 0


@pytest.mark.parametrize("shift", ["0", "-2e-6"])
def test_shift_not_positive_fails(tmp_path, shift):
    time = uneven_time(0, 25e-6, 2000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": tone(time, {2: -50})})
    assert spectrum.main(["thd", str(path), f"--shift={shift}"]) == 1


def test_garbled_shift_fails(tmp_path):
    time = uneven_time(0, 25e-6, 2000)
    path = write_wave(tmp_path / "tone.txt", {"time": time, "out": tone(time, {2: -50})})
    with pytest.raises(SystemExit) as stop:
        spectrum.main(["thd", str(path), "--shift", "two"])
    assert stop.value.code != 0


def test_shift_belongs_to_thd(tmp_path):
    assert spectrum.main(["residual", str(midscale(tmp_path, 0, 0.4)), "--vdd", "1.2", "--shift", "2e-6"]) == 1
