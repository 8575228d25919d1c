import numpy as np
import pytest

from siamesebiquad.errors import MeasurementError
from siamesebiquad.figures import filter_figures

FREQ = np.logspace(5, np.log10(3e7), 600)


def write_sweep(folder, name, h_i, h_q):
    rows = [" frequency hi hi hq hq"]
    for f, a, b in zip(FREQ, h_i, h_q):
        rows.append(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}")
    (folder / name).write_text("\n".join(rows) + "\n")


def lowpass(f0, q=1 / np.sqrt(2)):
    s = 1j * FREQ / f0
    return 1 / (s * s + s / q + 1)


def complex_bandpass(centre, width, sign=1):
    """A 500 kHz Butterworth prototype moved to +centre; sign -1 reads it at -f."""
    s = 1j * (sign * FREQ - centre) / width
    return 1 / (s * s + np.sqrt(2) * s + 1)


def write_filter(folder, centre=2e6, f0=7.5e6, image_gain=(1.0, 1.0), lowpass_q=(7.5e6, 7.5e6)):
    signal = complex_bandpass(centre, 5e5)
    image = complex_bandpass(centre, 5e5, sign=-1)
    write_sweep(folder, "polyphase_pos", signal, signal)
    write_sweep(folder, "polyphase_neg", image * image_gain[0], image * image_gain[1])
    write_sweep(folder, "lowpass", lowpass(lowpass_q[0]), lowpass(lowpass_q[1]))


def test_figures_of_an_ideal_filter(tmp_path):
    write_filter(tmp_path)
    figures, missing = filter_figures(tmp_path)
    ideal = 20 * np.log10(abs(complex_bandpass(2e6, 5e5)[np.argmin(abs(FREQ - 2e6))])
                          / abs(complex_bandpass(2e6, 5e5, -1)[np.argmin(abs(FREQ - 2e6))]))
    assert not missing
    assert figures["image_db"] == pytest.approx(ideal, abs=0.2)
    assert figures["lp_f3db_mhz"] == pytest.approx(7.5, rel=0.005)
    assert figures["pp_centre_mhz"] == pytest.approx(2.0, rel=0.005)


@pytest.mark.parametrize("gains, worse", [((2.0, 1.0), "i"), ((1.0, 2.0), "q")])
def test_image_is_the_worse_channel_in_both_orders(tmp_path, gains, worse):
    write_filter(tmp_path, image_gain=gains)
    figures, _ = filter_figures(tmp_path)
    assert figures["image_db"] == pytest.approx(figures[f"image_{worse}_db"])
    other = "q" if worse == "i" else "i"
    assert figures[f"image_{other}_db"] - figures["image_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("corners, reported", [((7.0e6, 7.6e6), 7.0), ((7.6e6, 7.0e6), 7.0)])
def test_lowpass_corner_is_the_channel_farther_from_target(tmp_path, corners, reported):
    write_filter(tmp_path, lowpass_q=corners)
    figures, _ = filter_figures(tmp_path)
    assert figures["lp_f3db_mhz"] == pytest.approx(reported, rel=0.005)


def test_missing_passband_leaves_the_image_figure(tmp_path):
    write_filter(tmp_path, centre=-3e6)
    figures, missing = filter_figures(tmp_path)
    assert "image_db" in figures
    assert "pp_centre_mhz" in missing and "pp_centre_mhz" not in figures


def test_missing_sweep_fails(tmp_path):
    write_filter(tmp_path)
    (tmp_path / "lowpass").unlink()
    with pytest.raises(MeasurementError):
        filter_figures(tmp_path)


def garble(lines):
    lines[10] = lines[10].replace("e", "x", 1)
    return lines


def drop_last_point(lines):
    return lines[:-1]


@pytest.mark.parametrize("damage", [garble, drop_last_point])
def test_damaged_image_sweep_fails(tmp_path, damage):
    write_filter(tmp_path)
    path = tmp_path / "polyphase_neg"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasurementError):
        filter_figures(tmp_path)
