"""Reading ngspice DC sweep records written by wrdata (wr_singlescale, wr_vecnames)."""

import numpy as np


def read_table(path, scale="sweep"):
    """Header words in lower case and the table of a record; a missing, empty, truncated or garbled file raises."""
    with open(path) as stream:
        lines = [line for line in stream.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header = [word.lower() for word in lines[0].split()]
    expected = ("v-sweep", "i-sweep") if scale == "sweep" else (scale,)
    if header[0] not in expected:
        raise ValueError(f"{path}: record does not start with {' or '.join(expected)}: {lines[0][:80]}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: a row has the wrong number of columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return header, table


def read_sweep(path, names, scale="sweep"):
    """The named columns of a DC sweep or transient record."""
    header, table = read_table(path, scale)
    columns = {}
    for name in names:
        if header.count(name.lower()) != 1:
            raise KeyError(f"{path}: no single column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns
