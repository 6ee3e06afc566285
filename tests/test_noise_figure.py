import math

import pytest

from numtune import measure, spice, trimmed

PAD = (spice.ROOT / "tests" / "cases" / "resistive_pad.spice").read_text()


def pad_figures(tmp_path, temp):
    control = "\n".join(trimmed.spot_lines("spot.txt") + trimmed.noise_lines("noise.txt"))
    deck = (f"resistive pad at {temp} C\n.temp {temp}\n.include $ROOT/benches/ports.spice\n{PAD}\n"
            f".control\nset num_threads=1\n{control}\n.endc\n.end\n")
    spice.run(deck, tmp_path, "pad")
    s = spice.read_sparameters(tmp_path, "spot.txt")[0]
    noise = spice.read_wrdata(tmp_path / "noise.txt", ("onoise_spectrum",), complex_values=False)[1]["onoise_spectrum"][0]
    return measure.db20(s[1, 0]), measure.noise_figure_db(s[1, 0], noise)


def expected_nf_db(loss, kelvin):
    return 10 * math.log10(1 + (loss - 1) * kelvin / measure.T0)


def test_pad_at_290_kelvin(tmp_path):
    s21_db, nf_db = pad_figures(tmp_path, 16.85)
    assert s21_db == pytest.approx(-3.0103, abs=0.02)
    assert nf_db == pytest.approx(3.0103, abs=0.02)


def test_hot_pad_with_the_source_at_290_kelvin(tmp_path):
    s21_db, nf_db = pad_figures(tmp_path, 125)
    assert s21_db == pytest.approx(-3.0103, abs=0.02)
    assert nf_db == pytest.approx(expected_nf_db(2, 398.15), abs=0.02)
    assert nf_db == pytest.approx(3.75, abs=0.02)


def test_noise_figure_of_a_noiseless_two_port_is_zero():
    assert measure.noise_figure_db(0.5 + 0.5j, 0.0) == 0.0


def test_noise_figure_scales_with_the_gain():
    density = math.sqrt(measure.BOLTZMANN * measure.T0 * measure.Z0) * 4
    assert measure.noise_figure_db(4, density) == pytest.approx(3.0103, abs=1e-3)
    assert measure.noise_figure_db(2, density) == pytest.approx(10 * math.log10(5), abs=1e-3)


@pytest.mark.parametrize("s21, density", [(float("nan"), 1e-9), (1, float("inf")), (0, 1e-9), (1, -1e-9), ([], 1e-9)])
def test_noise_figure_refuses_bad_input(s21, density):
    with pytest.raises(ValueError):
        measure.noise_figure_db(s21, density)
