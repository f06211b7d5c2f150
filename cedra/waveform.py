import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)


class DataError(Exception):
    pass


@dataclass(frozen=True)
class Table:
    path: Path
    names: tuple
    columns: tuple

    def column(self, index):
        return self.columns[index]


def read_table(path, scale, count, minimum_rows=2):
    path = Path(path)
    lines = _read_lines(path)

    # HEADER
    names = tuple(lines[0].split())
    if _is_number(names[0]):
        raise DataError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames before wrdata)")
    if len(names) != count:
        raise DataError(f"{path}: {len(names)} columns ({' '.join(names)}), expected {count}")
    if names[0].lower() != scale:
        raise DataError(f"{path}: the first column is '{names[0]}', expected the scale '{scale}'")

    # ROWS
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected {count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
    if len(rows) < minimum_rows:
        raise DataError(f"{path}: {len(rows)} data rows, expected at least {minimum_rows}")

    data = np.array(rows, dtype=float)
    for index, name in enumerate(names):
        bad = ~np.isfinite(data[:, index])
        if bad.any():
            row = int(np.argmax(bad)) + 2
            raise DataError(f"{path}: column '{name}' is not finite (first at line {row})")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0) or not scale[-1] > scale[0]:
        raise DataError(f"{path}: the scale '{names[0]}' does not increase")
    return Table(path, names, tuple(data[:, index].copy() for index in range(count)))


def read_columns(path, names):
    table = read_table(path, names[0], len(names))
    if tuple(name.lower() for name in table.names) != tuple(names):
        raise DataError(f"{path}: columns {' '.join(table.names)}, expected {' '.join(names)}")
    return table


def read_codes(path):
    path = Path(path)
    codes = []
    values = []
    for number, line in enumerate(_read_lines(path), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise DataError(f"{path}: line {number} has {len(fields)} fields, expected 'code value'")
        try:
            code = float(fields[0])
            value = float(fields[1])
        except ValueError:
            raise DataError(f"{path}: line {number} is not numeric: {text[:80]}") from None
        if not math.isfinite(code) or code != int(code):
            raise DataError(f"{path}: line {number} has code '{fields[0]}', not an integer")
        if not math.isfinite(value):
            raise DataError(f"{path}: line {number} has a value that is not finite")
        codes.append(int(code))
        values.append(value)
    if not codes:
        raise DataError(f"{path}: no data lines")
    return np.array(codes, dtype=int), np.array(values, dtype=float)


def read_figures(path, names=None):
    path = Path(path)
    figures = {}
    for line in _read_lines(path):
        match = FIGURE.match(line.strip())
        if not match or (names is not None and match.group(1) not in names):
            continue
        if match.group(1) in figures:
            raise DataError(f"{path}: '{match.group(1)}' is printed twice")
        figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise DataError(f"{path}: no 'name = number' figure")
    missing = [name for name in names or () if name not in figures]
    if missing:
        raise DataError(f"{path}: no figure {', '.join(missing)}")
    return figures


def _read_lines(path):
    if not path.is_file():
        raise DataError(f"{path}: missing (did the simulation run?)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    return lines


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
