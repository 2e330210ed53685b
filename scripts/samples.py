"""Mismatch samples and their statistics."""

import csv
import math
import re
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE_WHERE = re.compile(r"(?P<corner>\S+) sample (?P<sample>[1-9][0-9]*)")


class RecordError(Exception):
    pass


def read_samples(path, row, corner, count, unit):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")

    # collect every sample of the row at this corner
    found = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RecordError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise RecordError(f"{path}:{number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
            name, where, text, found_unit, _ = line
            if name != row:
                continue
            match = SAMPLE_WHERE.fullmatch(where)
            if match is None:
                raise RecordError(f"{path}:{number}: row {row} at '{where}' is not a sample")
            if match["corner"] != corner:
                continue
            sample = int(match["sample"])
            if sample in found:
                raise RecordError(f"{path}:{number}: sample {sample} of {row} at {corner} appears twice")
            if found_unit != unit:
                raise RecordError(f"{path}:{number}: unit '{found_unit}', expected '{unit}'")
            found[sample] = parse_value(text, f"{path}:{number}")

    # check that samples 1 to count are all there, and no others
    missing = sorted(set(range(1, count + 1)) - set(found))
    extra = sorted(set(found) - set(range(1, count + 1)))
    if missing:
        raise RecordError(f"{path}: {row} at {corner} lacks samples {compress(missing)} of {count}")
    if extra:
        raise RecordError(f"{path}: {row} at {corner} has samples {compress(extra)} beyond {count}")
    return found


def parse_value(text, place):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{place}: value '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{place}: value '{text}' is not finite")
    return value


def compress(numbers):
    spans = []
    for number in numbers:
        if spans and number == spans[-1][1] + 1:
            spans[-1][1] = number
        else:
            spans.append([number, number])
    return ", ".join(str(low) if low == high else f"{low}-{high}" for low, high in spans)


def mean(values):
    values = list(values)
    if not values:
        raise RecordError("no values to average")
    return math.fsum(values) / len(values)


def sigma(values):
    values = list(values)
    if len(values) < 2:
        raise RecordError(f"sigma needs two values or more, got {len(values)}")
    centre = mean(values)
    return math.sqrt(math.fsum((value - centre) ** 2 for value in values) / (len(values) - 1))


def worst(samples, centre=0.0):
    if not samples:
        raise RecordError("no samples to pick the worst from")
    # take the lowest sample number on a tie, so that the choice does not depend on order
    sample = min(samples, key=lambda number: (-abs(samples[number] - centre), number))
    return sample, samples[sample]


def bins(values, count):
    values = list(values)
    if not values:
        raise RecordError("no values to bin")
    if count < 1:
        raise RecordError(f"bin count {count} is below 1")
    low, high = min(values), max(values)
    if low == high:
        low, high = low - 0.5, high + 0.5
    width = (high - low) / count
    edges = [low + width * index for index in range(count)] + [high]

    # count a value on the top edge in the last bin
    counts = [0] * count
    for value in values:
        counts[min(int((value - low) / width), count - 1)] += 1
    return edges, counts


def summary(samples, centre=None):
    values = [samples[number] for number in sorted(samples)]
    middle = mean(values)
    sample, value = worst(samples, middle if centre is None else centre)
    return {
        "count": len(values),
        "mean": middle,
        "sigma": sigma(values),
        "worst_sample": sample,
        "worst": value,
    }
