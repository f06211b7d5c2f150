import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
CODED_NAME = re.compile(r"^([a-z0-9_]+)_code([0-9]+)$", re.IGNORECASE)
CODED_LINE = re.compile(r"^[a-z0-9_]+_code[0-9]+\s*=", re.IGNORECASE)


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


def check_sim(stdout, stderr, returncode, where):
    # A missed row makes signoff sim exit with 1 and still leaves the figures, which is what a table needs
    if stderr.strip():
        raise DataError(f"{where}: signoff wrote to stderr: {stderr.strip()[:400]}")
    lines = [line for line in stdout.splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{where}: signoff printed nothing (exit {returncode})")
    unmeasured = [line for line in lines if line.startswith("row ") and ", not measured" in line]
    if unmeasured:
        raise DataError(f"{where}: {unmeasured[0][:400]}")
    missed = [line[4:].split(",")[0] for line in lines if line.startswith("row ") and ", missed" in line]
    if returncode not in (0, 1) or returncode == 1 and not missed:
        raise DataError(f"{where}: signoff exited with {returncode}: {lines[-1][:400]}")
    return missed


def read_code_figures(path, codes, judged=()):
    path = Path(path)
    coded = {code: {} for code in codes}
    plain = {}
    for line in _read_lines(path):
        text = line.strip()
        match = FIGURE.match(text)
        if not match:
            if CODED_LINE.match(text):
                raise DataError(f"{path}: garbled figure '{text[:80]}'")
            continue
        name, value = match.group(1), float(match.group(2))
        suffix = CODED_NAME.match(name)
        if not suffix:
            plain.setdefault(name, []).append(value)
            continue
        base, code = suffix.group(1), int(suffix.group(2))
        if code not in coded:
            raise DataError(f"{path}: '{name}' is at code {code}, which is not one of {', '.join(map(str, codes))}")
        if base in coded[code]:
            raise DataError(f"{path}: '{name}' is printed twice")
        coded[code][base] = value

    # SAME FIGURES AT EVERY CODE
    names = set().union(*coded.values())
    for code in codes:
        if not coded[code]:
            raise DataError(f"{path}: no figure at code {code}")
        missing = sorted(names - set(coded[code]))
        if missing:
            raise DataError(f"{path}: no {', '.join(missing)} at code {code}")

    # FIGURES ALSO PRINTED WITHOUT THE CODE
    # Each is printed once a code, in the order of the codes, with the value of its coded twin.
    for name in sorted(set(judged) | (set(plain) & names)):
        expected = [coded[code].get(name) for code in codes]
        if plain.get(name) != expected:
            printed = ", ".join(f"{value:g}" for value in plain.get(name, [])) or "nothing"
            raise DataError(f"{path}: '{name}' is printed as {printed}, expected its value at codes {', '.join(map(str, codes))} in turn")
    return coded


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
