from pathlib import Path


class PendingError(ValueError):
    pass


def read(path):
    """Rows of an open-items file, key to reason; a key twice or a row without a reason is an error."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise PendingError(f"{path} cannot be read: {problem}") from None
    rows = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key in rows:
            raise PendingError(f"{path}:{line_number}: {key} is listed twice")
        if not reason.strip():
            raise PendingError(f"{path}:{line_number}: {key} has no reason")
        rows[key] = reason.strip()
    return rows
