"""TOML files of the project, read with one message for a missing or unreadable file."""

import tomllib
from pathlib import Path


def read(path, error, what):
    """The document at path; error(message) is raised for a missing file or one that is not TOML."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{path}: cannot be read as TOML: {problem}") from None
