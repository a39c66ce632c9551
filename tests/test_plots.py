import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import measure  # noqa: E402
import plot_gain  # noqa: E402
import plot_noise  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def write(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def frequencies():
    return [10 ** (3 + k / 20) for k in range(81)]


def gain_runs(folder, settings=(30, 18, 6), corners=CORNERS):
    """Each file holds its setting's gain in dB with a two-pole roll-off at 2 MHz."""
    for corner in corners:
        for setting, level in zip((30, 18, 6), settings):
            rows = [[f, level - 10 * math.log10(1 + (f / 2e6) ** 4)] for f in frequencies()]
            write(folder / corner / f"gain_{setting}.data", ["frequency", "g"], rows)
    return folder


def noise_runs(folder, density=4e-9, corners=CORNERS):
    for corner in corners:
        write(folder / corner / "inoise.data", ["frequency", "inoise_spectrum"], [[f, density] for f in frequencies()])
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# interpolation

def test_at_frequency_is_linear_in_log_frequency():
    assert plot_gain.at_frequency([1e6, 4e6], [0.0, -12.0], 2e6) == pytest.approx(-6.0)
    assert plot_gain.at_frequency([1e6, 4e6], [-12.0, 0.0], 2e6) == pytest.approx(-6.0)
    assert plot_gain.at_frequency([1e6, 4e6, 16e6], [0.0, -12.0, -36.0], 8e6) == pytest.approx(-24.0)


def test_at_frequency_outside_the_sweep_fails():
    with pytest.raises(measure.BadData):
        plot_gain.at_frequency([1e6, 4e6], [0.0, -12.0], 5e6)


# gain curves

def test_gain_files_map_to_their_settings(tmp_path):
    curves = plot_gain.gain_curves(gain_runs(tmp_path))
    assert sorted(curves) == sorted((corner, setting) for corner in CORNERS for setting in (30, 18, 6))
    for corner in CORNERS:
        for setting in (30, 18, 6):
            assert curves[corner, setting][1][0] == pytest.approx(setting, abs=1e-6)
    frequencies, gains = curves["tt", 30]
    assert plot_gain.at_frequency(frequencies, gains, 2e6) == pytest.approx(30 - 10 * math.log10(2), abs=0.05)


def test_gain_files_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(measure.BadData, match="30 to 18 to 6"):
        plot_gain.gain_curves(gain_runs(tmp_path, settings=(18, 30, 6)))
    with pytest.raises(measure.BadData, match="30 to 18 to 6"):
        plot_gain.gain_curves(gain_runs(tmp_path, settings=(30, 6, 18)))


def test_gain_plot_is_small(tmp_path):
    target = tmp_path / "gain.png"
    assert plot_gain.main(["plot_gain.py", str(gain_runs(tmp_path / "ac")), str(target)]) == 0
    assert png_size(target) == (800, 500)
    assert target.stat().st_size < 100_000


def test_gain_without_a_corner_fails(tmp_path, capsys):
    gain_runs(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(measure.BadData, match="ff_hot"):
        plot_gain.gain_curves(tmp_path)
    assert plot_gain.main(["plot_gain.py", str(tmp_path), str(tmp_path / "gain.png")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and error.count("\n") == 1
    assert not (tmp_path / "gain.png").exists()


def test_gain_with_a_garbled_or_missing_file_fails(tmp_path):
    path = gain_runs(tmp_path) / "ss_cold" / "gain_18.data"
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(measure.BadData):
        plot_gain.gain_curves(tmp_path)
    write(path, ["frequency", "v(outp)"], [[1e3, 18], [2e3, 18]])
    with pytest.raises(measure.BadData, match="gain_18"):
        plot_gain.gain_curves(tmp_path)
    write(path, ["frequency", "g"], [[2e3, 18], [1e3, 18]])
    with pytest.raises(measure.BadData, match="rising"):
        plot_gain.gain_curves(tmp_path)
    path.unlink()
    with pytest.raises(measure.BadData, match="no such file"):
        plot_gain.gain_curves(tmp_path)


# noise curves

def test_noise_density_in_nanovolts(tmp_path):
    curves = plot_noise.noise_curves(noise_runs(tmp_path))
    assert sorted(curves) == sorted(CORNERS)
    assert curves["ss_cold"][1] == pytest.approx([4.0] * 81)


def test_noise_plot_is_small(tmp_path):
    target = tmp_path / "noise.png"
    assert plot_noise.main(["plot_noise.py", str(noise_runs(tmp_path / "noise")), str(target)]) == 0
    assert png_size(target) == (800, 500)
    assert target.stat().st_size < 100_000


def test_noise_without_a_corner_or_with_a_garbled_file_fails(tmp_path):
    noise_runs(tmp_path, corners=("tt", "ff_hot"))
    with pytest.raises(measure.BadData, match="ss_cold"):
        plot_noise.noise_curves(tmp_path)
    noise_runs(tmp_path)
    path = tmp_path / "ff_hot" / "inoise.data"
    # a run cut short in the middle of its last row
    text = path.read_text()
    path.write_text(text[:text.rindex(" ")] + "\n")
    with pytest.raises(measure.BadData):
        plot_noise.noise_curves(tmp_path)
    noise_runs(tmp_path, density=-4e-9)
    with pytest.raises(measure.BadData, match="not positive"):
        plot_noise.noise_curves(tmp_path)
