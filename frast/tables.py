import tomllib
from pathlib import Path

from frast import FrastError


def read_toml(path, what, remedy=""):
    """A TOML file as a dict; a missing or garbled file fails with what it is and the remedy."""
    path = Path(path)
    tail = f"; {remedy}" if remedy else ""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FrastError(f"{what} {path} is missing{tail}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise FrastError(f"{what} {path} is not valid TOML: {error}{tail}") from None
