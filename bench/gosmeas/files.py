import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError

TEXT_KEYS = {"loops", "gain_loops"}
LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S(?:.*\S)?)\s*$")
NAME = re.compile(r"^[A-Za-z_]\w*$")


class Par:
    def __init__(self, values, source="par"):
        self.values = dict(values)
        self.source = source

    def number(self, key):
        if key not in self.values:
            raise MeasureError(f"{self.source}: key {key} is missing")
        value = self.values[key]
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"{self.source}: {key} = {value} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{self.source}: {key} = {value} is not finite")
        return value

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            raise MeasureError(f"{self.source}: {key} = {value:g} must be positive")
        return value

    def count(self, key):
        value = self.number(key)
        if value != round(value) or value < 1:
            raise MeasureError(f"{self.source}: {key} = {value:g} is not a count")
        return int(value)

    def names(self, key):
        if key not in self.values:
            raise MeasureError(f"{self.source}: key {key} is missing")
        names = [name.strip() for name in str(self.values[key]).split(",")]
        for name in names:
            if not NAME.match(name):
                raise MeasureError(f"{self.source}: {key} holds a bad name '{name}'")
        if len(set(names)) != len(names):
            raise MeasureError(f"{self.source}: {key} names one loop twice")
        return names


class Data:
    def __init__(self, columns, source="dat"):
        if not columns:
            raise MeasureError(f"{source}: no columns")
        self.columns = {name: np.asarray(values) for name, values in columns.items()}
        self.source = source
        self.scale_name = next(iter(self.columns))

    def scale(self, name):
        if self.scale_name != name:
            raise MeasureError(f"{self.source}: the scale is {self.scale_name}, not {name}")
        return self.real(name)

    def names(self, prefix):
        return [name for name in self.columns if name.startswith(prefix)]

    def _get(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.source}: column {name} is missing")
        return self.columns[name]

    def real(self, name):
        values = self._get(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.source}: column {name} is complex")
        return values

    def complex(self, name):
        values = self._get(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.source}: column {name} is not complex")
        return values


def _read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read ({error})") from None


def read_par(path):
    source = Path(path).name
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{source} line {number} is not 'key = value'")
        key, value = match.groups()
        if key in values:
            raise MeasureError(f"{source} line {number} gives {key} twice")
        if key not in TEXT_KEYS:
            try:
                value = float(value)
            except ValueError:
                raise MeasureError(f"{source} line {number}: {key} = {value} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{source} line {number}: {key} = {value} is not finite")
        values[key] = value
    if not values:
        raise MeasureError(f"{source} is empty")
    return Par(values, source)


def _header(header, source):
    # wrdata writes a complex vector as two columns (real, imaginary) under one repeated name
    groups = []
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if index + width < len(header) and header[index + width] == name:
            raise MeasureError(f"{source}: column {name} appears more than twice in a row")
        if not NAME.match(name):
            raise MeasureError(f"{source}: header holds a bad name '{name}'")
        if name in (group[0] for group in groups):
            raise MeasureError(f"{source}: column {name} appears twice")
        groups.append((name, index, width))
        index += width
    return groups


def read_dat(path):
    source = Path(path).name
    lines = _read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{source} is empty")
    header = lines[0].split()
    groups = _header(header, source)
    if len(groups) < 2:
        raise MeasureError(f"{source}: header names no vector beside the scale")
    if groups[0][2] != 1:
        raise MeasureError(f"{source}: the scale {groups[0][0]} is complex")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{source} line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{source} line {number} is not numeric") from None
    if not rows:
        raise MeasureError(f"{source} holds no data rows")
    table = np.array(rows)

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, field = bad[0]
        name = next(group[0] for group in groups if group[1] <= field < group[1] + group[2])
        raise MeasureError(f"{source} line {row + 2}: {name} is not finite")

    # keep the last of repeated scale points, which ngspice can write at a breakpoint
    scale = table[:, 0]
    falls = np.flatnonzero(np.diff(scale) < 0)
    if len(falls):
        raise MeasureError(f"{source} line {falls[0] + 3}: {groups[0][0]} runs backwards")
    keep = np.append(np.diff(scale) > 0, True)
    table = table[keep]

    columns = {}
    for name, index, width in groups:
        if width == 2:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            columns[name] = table[:, index]
    return Data(columns, source)
