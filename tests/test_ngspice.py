import pytest

from lemtrimref import ngspice


@pytest.mark.parametrize("line", [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Note: Source stepping completed",
    "Note: Transient op started",
])
def test_recovered_steps_are_no_failure(line):
    assert not ngspice.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "Warning: source stepping failed",
    "Error: no such vector vref",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-05",
    "doAnalyses: iteration limit reached",
])
def test_ending_messages_are_failures(line):
    assert ngspice.FAILURE.search(line)
