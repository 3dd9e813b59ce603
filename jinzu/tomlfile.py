import tomllib
from pathlib import Path


def load(path, error):
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as problem:
        raise error(f"{path} cannot be read: {problem}") from problem
