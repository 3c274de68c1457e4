"""Worst run of a set"""

import math
from collections.abc import Mapping
from typing import NamedTuple


class Worst(NamedTuple):
    label: object
    value: float


def worst(values, key=abs):
    """The run whose figure has the largest key (|value| by default), with its label.

    values is a mapping of label to figure, or a sequence whose labels are the indexes.
    """
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no runs: cannot pick the worst of an empty set")
    for label, value in items:
        if value is None or math.isnan(value):
            raise ValueError(f"run {label!r} has no figure ({value}): a failed measure cannot be ranked")
    label, value = max(items, key=lambda item: key(item[1]))
    return Worst(label, value)


def worst_offset(runs):
    """The trim run with the largest |offset_mv|; each run is a dict with 'label' and 'offset_mv'."""
    figures = {}
    for index, run in enumerate(runs):
        missing = [name for name in ("label", "offset_mv") if name not in run]
        if missing:
            raise ValueError(f"trim run {index} lacks {', '.join(missing)}: {run!r}")
        if run["label"] in figures:
            raise ValueError(f"trim run label {run['label']!r} appears twice")
        figures[run["label"]] = run["offset_mv"]
    return worst(figures)
