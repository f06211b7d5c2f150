import os
from pathlib import Path


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def existing(text, what):
    path = Path(text).resolve()
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    return path
