import pytest

from numtune import spice

NAMES = spice.S_NAMES


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def test_reads_complex_vectors_in_order(tmp_path):
    row = "2.6e9 0.1 -0.2 2.6e9 0.01 0.02 2.6e9 -1.5 2.5 2.6e9 0.3 -0.4\n"
    x, vectors = spice.read_wrdata(write(tmp_path, row), NAMES)
    assert x[0] == 2.6e9
    assert vectors["s_2_1"][0] == complex(-1.5, 2.5)
    s = spice.sparameters(vectors)[0]
    assert s[1, 0] == complex(-1.5, 2.5) and s[0, 1] == complex(0.01, 0.02)


@pytest.mark.parametrize("text", ["", "2.6e9 0.1 -0.2\n", "2.6e9 0.1 x 2.6e9 0 0 2.6e9 0 0 2.6e9 0 0\n",
                                  "2.6e9 nan 0 2.6e9 0 0 2.6e9 0 0 2.6e9 0 0\n"])
def test_missing_or_garbled_data_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(write(tmp_path, text), NAMES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read_wrdata(tmp_path / "absent.txt", NAMES)


def test_values_take_the_last_line_and_a_plot_prefix():
    log = "best_bias = 3\nconst.best_bias = 1.3e+01\nop2.trim_supply = 5.3e-03\n"
    assert spice.read_values(log, ("best_bias", "trim_supply")) == {"best_bias": 13.0, "trim_supply": 5.3e-3}
    with pytest.raises(spice.SimulationError):
        spice.read_values(log, ("best_cap",))


def test_corner_header_changes_exactly_one_line_each():
    text = ".lib kit tt\n.option seed=3\n.temp 125\n.param vdd=1.62\n"
    changed = spice.corner_header(text, temp=27, vdd=1.8)
    assert ".temp 27\n" in changed and ".param vdd=1.8\n" in changed and ".option seed=3" in changed
    with pytest.raises(spice.SimulationError):
        spice.corner_header(".lib kit tt\n.param vdd=1.62\n", temp=27)
    with pytest.raises(spice.SimulationError):
        spice.corner_header(".temp 1\n.temp 2\n.param vdd=1\n", temp=27)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken deck\nX1 a b nosuchcell\n.end\n", tmp_path, "broken")
