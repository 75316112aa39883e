import pytest

from ginstrobe import spice


def test_measures_reads_values_and_failures():
    log = "tpd                 =  2.753418e-11 targ=  1.47e-10 trig=  1.2e-10\nwidth = failed\nnoise here\n"
    values = spice.measures(log)
    assert values["tpd"] == pytest.approx(2.753418e-11)
    assert values["width"] is None


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    data = spice.read_wrdata(path, ["a", "b"])
    assert data["b"][1] == 4


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "w.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(path, ["a"])


def test_failing_deck_raises(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 nosuchmodel_value\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)


def test_library_load_failure_is_a_problem():
    assert spice._is_problem("Cannot open shared library /x/loop_cosim.so: no such file")
    assert spice._is_problem("Instance: alogic   Message: d_cosim failed to load simulation binary x.so")
    assert not spice._is_problem("Note: Simulation executed from .control section")
