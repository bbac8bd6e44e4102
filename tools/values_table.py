"""Signoff's values table."""

import csv
import math

COLUMNS = ("row", "where", "value", "unit")


class ValuesError(Exception):
    """The values table is missing or can't be read."""


def read_values(path):
    """The lines of a values.csv that signoff sim leaves, each {row, where, value, unit}."""
    try:
        stream = open(path, newline="")
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from None
    lines = []
    with stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise ValuesError(f"{path}: no header with {', '.join(COLUMNS)}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: row {line['row']}: value {line['value']!r}") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: row {line['row']}: value not finite")
            lines.append({"row": line["row"], "where": line["where"] or "", "value": value,
                          "unit": line["unit"]})
    return lines
