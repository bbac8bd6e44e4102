#!/usr/bin/env python3
"""Loop figures of the main job."""

import sys

import values_table

# Rows of the model bench that the main job prints, in the datasheet's order
ROWS = ("bandwidth", "phase_margin", "cold_lock", "random_jitter")


class FigureError(Exception):
    """A row's figures are missing or can't be read."""


def read_values(path):
    """{row: [(value, unit, where), ...]} from a values.csv that signoff sim leaves."""
    try:
        lines = values_table.read_values(path)
    except values_table.ValuesError as error:
        raise FigureError(str(error)) from None
    values = {}
    for line in lines:
        values.setdefault(line["row"], []).append((line["value"], line["unit"], line["where"]))
    return values


def summary(values, rows=ROWS):
    """One line a row: least and greatest value with the unit; every row must have a value."""
    missing = [row for row in rows if row not in values]
    if missing:
        raise FigureError(f"no value for {', '.join(missing)}")
    lines = []
    for row in rows:
        numbers = [value for value, _, _ in values[row]]
        unit = values[row][0][1]
        low, high = min(numbers), max(numbers)
        span = f"{low:g}" if low == high else f"{low:g} to {high:g}"
        lines.append(f"{row}: {span} {unit}")
    return lines


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: loop_figures.py VALUES_CSV")
    try:
        lines = summary(read_values(sys.argv[1]))
    except FigureError as error:
        raise SystemExit(f"loop figures: {error}") from None
    print("loop figures at tt (model bench: loop model on the block simulations; random jitter "
          "is an estimate from the impulse sensitivity function and .noise):")
    print("\n".join(f"  {line}" for line in lines))


if __name__ == "__main__":
    main()
