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
    # the given start and two rest guesses, each with and without KLU
    assert len(calls) == 6
    assert [klu for _, klu, _ in calls] == [True, False] * 3


def test_other_errors_are_not_retried(monkeypatch, tmp_path):
    def run(text, folder, name):
        raise spice.SpiceError("ngspice failed: unknown subcircuit")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match="unknown subcircuit"):
        coredeck.operating_point(DECK, tmp_path, "op", ".nodeset v(n1)=0.1\n")
