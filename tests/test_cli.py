import pytest

from jinzu.cli import PLANNED, main


@pytest.mark.parametrize("words", [["size", "pump"]])
def test_unbuilt_command_fails_with_one_line(words, capsys):
    assert main(words) == 2
    message = capsys.readouterr().err.strip().splitlines()
    assert len(message) == 1
    assert "not built yet" in message[0]


def test_every_unbuilt_command_has_a_pending_row():
    with open("signoff/pending") as handle:
        keys = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}
    for key in PLANNED.values():
        assert key in keys


def test_unknown_command_is_refused():
    with pytest.raises(SystemExit) as stop:
        main(["route"])
    assert stop.value.code != 0


def test_lut_is_built():
    assert ("lut", None) not in PLANNED
    with open("signoff/pending") as handle:
        keys = {line.split()[0] for line in handle if line.strip() and not line.startswith("#")}
    assert "jinzu:lut" not in keys
