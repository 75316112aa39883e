import pytest

from ginstrobe import coredeck, spice

DECK = "* core\n.options klu\nVdd vdd 0 1.26\nXcore a b c dll_core\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
OP_LOG = "\n".join(f"n{k} = {0.1 * k:.3f}" for k in range(12))


def runner(passes, calls):
    """A stand-in for spice.run that fails with an operating-point error until the call numbered `passes`."""
    def run(text, folder, name):
        calls.append((name, ".options klu" in text, ".nodeset" in text))
        if len(calls) - 1 < passes:
            raise spice.SpiceError(f"ngspice failed on {name}: The operating point could not be simulated")
        return OP_LOG
    return run


def test_first_start_with_klu_is_used_when_it_converges(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", runner(0, calls))
    coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")
    assert calls == [("op", True, True)]


def test_failed_start_is_tried_without_klu_before_the_rest_guesses(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", runner(1, calls))
    nodesets = coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")
    assert calls == [("op", True, True), ("op_1", False, True)]
    assert nodesets.startswith(".nodeset ")


def test_every_start_failing_raises(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", runner(99, calls))
    with pytest.raises(spice.SpiceError):
        coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")
    # the given start, the power-up run, and two rest guesses, each .op with and without KLU
    assert [name for name, _, _ in calls] == ["op", "op_1", "op_ramp", "op_2", "op_3", "op_4", "op_5"]
    assert [klu for name, klu, _ in calls if name != "op_ramp"] == [True, False] * 3


def test_other_errors_are_not_retried(monkeypatch, tmp_path):
    def run(text, folder, name):
        raise spice.SpiceError("ngspice failed: unknown subcircuit")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="unknown subcircuit"):
        coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")


RAW = """Title: * core
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\tv(xcore.b)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t5.98e-08
\t0.25
\t1.1
\t-1e-3
 1\t6e-08
\t0.5
\t1.2
\t-2e-3
"""


def test_last_point_reads_the_last_time_point_and_voltages_only():
    assert coredeck.last_point(RAW) == {"v(a)": 0.5, "v(xcore.b)": 1.2}


def test_last_point_of_a_cut_raw_file_fails():
    with pytest.raises(spice.SpiceError, match="incomplete"):
        coredeck.last_point(RAW.rsplit("\n", 3)[0])
    with pytest.raises(spice.SpiceError, match="header"):
        coredeck.last_point("Values:\n 0 1\n")


def test_held_sources_keep_each_wave_at_time_zero():
    circuit = ("Vckp p 0 pulse(0.35 0.85 1n 60p 60p 0.7n 1.6n)\nVmeas m 0 pwl(0 0.2 10p 0 30p 1.2)\n"
               "Vdd vdd 0 sin(1.2 0.01 1e7)\n.ic v(x)=1\n.nodeset v(y)=0\nR1 p m 50\n")
    held = coredeck.held_sources(circuit)
    assert "Vckp p 0 dc 0.35\n" in held and "Vmeas m 0 dc 0.2\n" in held and "Vdd vdd 0 dc 1.2\n" in held
    assert ".ic" not in held and ".nodeset" not in held and "R1 p m 50" in held


def test_power_up_voltages_start_the_op_after_the_given_start_fails(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        if name == "op_ramp":
            assert "Vdd vdd 0 pwl(0 0 2e-08 1.26)" in text and " uic" in text
            (folder / "op_ramp.raw").write_text(RAW)
            return ""
        if " v(xcore.b)=1.2" not in text:
            raise spice.SpiceError(f"ngspice failed on {name}: The operating point could not be simulated")
        return OP_LOG
    monkeypatch.setattr(spice, "run", run)
    coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")
    assert calls == ["op", "op_1", "op_ramp", "op_2"]
    assert not (tmp_path / "op_ramp.raw").exists()
