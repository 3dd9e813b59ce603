import pytest

from jinzu import pending


def test_rows_are_read_with_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\njinzu:a   first reason\njinzu:b second\n")
    assert pending.read(path) == {"jinzu:a": "first reason", "jinzu:b": "second"}


@pytest.mark.parametrize("text, says", [
    ("jinzu:a one\njinzu:a two\n", "listed twice"),
    ("jinzu:a\n", "no reason"),
])
def test_bad_rows_fail(tmp_path, text, says):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=says):
        pending.read(path)


@pytest.mark.parametrize("content", [None, bytes(range(128, 256))])
def test_missing_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "pending"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(pending.PendingError, match="cannot be read"):
        pending.read(path)


def test_project_file_is_readable():
    assert "jinzu:study:adder_loop" in pending.read("signoff/pending")
