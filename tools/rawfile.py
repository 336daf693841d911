"""Reader for ngspice raw files (ASCII and binary), strict: a truncated or garbled file raises RawError.

Shared by the gm/ID table builder and the gain extractor, so both refuse the same broken inputs.
"""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """The file is missing, truncated or not a raw file that this reader understands."""


def read(path):
    """Return a list of plots; each plot is a dict with 'name', 'vars' (names in order) and 'data' {name: array}.

    Names are lower case. Complex data (AC) is returned as complex arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    blob = path.read_bytes()
    if not blob.strip():
        raise RawError(f"{path}: empty raw file")
    plots, pos = [], 0
    while pos < len(blob):
        plot, pos = _one_plot(blob, pos, path)
        plots.append(plot)
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r", b" "):
            pos += 1
    if not plots:
        raise RawError(f"{path}: no plot found")
    return plots


def _one_plot(blob, pos, path):
    header = {}
    names = []
    complex_ = False
    npoints = nvars = None
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            if nvars is None or npoints is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(nvars):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list truncated")
                words = blob[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(words) < 2:
                    raise RawError(f"{path}: garbled variable line")
                names.append(words[1].lower())
            continue
        if line.startswith("Values:") or line.startswith("Binary:"):
            binary = line.startswith("Binary:")
            break
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: garbled header line {line[:60]!r}")
        header[key.strip().lower()] = value.strip()
        if key.strip() == "No. Variables":
            nvars = int(value)
        elif key.strip() == "No. Points":
            npoints = int(value)
        elif key.strip() == "Flags":
            complex_ = "complex" in value.lower()
    if not names or npoints is None:
        raise RawError(f"{path}: no variables or no point count")
    if binary:
        width = 16 if complex_ else 8
        size = npoints * nvars * width
        if pos + size > len(blob):
            raise RawError(f"{path}: binary data truncated ({len(blob) - pos} of {size} bytes)")
        raw = np.frombuffer(blob[pos:pos + size], dtype=np.complex128 if complex_ else np.float64)
        data = raw.reshape(npoints, nvars)
        pos += size
    else:
        data = np.empty((npoints, nvars), dtype=complex if complex_ else float)
        text = blob[pos:].decode("latin-1")
        # Tokens of the ASCII block: an index, then nvars values, point after point.
        tokens = iter(re.split(r"\s+", text.strip()))
        for point in range(npoints):
            try:
                index = next(tokens)
                if int(index) != point:
                    raise RawError(f"{path}: point {point} is numbered {index}")
                for var in range(nvars):
                    word = next(tokens)
                    if complex_:
                        re_, im_ = word.split(",")
                        data[point, var] = complex(float(re_), float(im_))
                    else:
                        data[point, var] = float(word)
            except StopIteration:
                raise RawError(f"{path}: data truncated at point {point} of {npoints}") from None
            except ValueError as error:
                raise RawError(f"{path}: garbled value near point {point}: {error}") from None
        # Find where this plot's values end, so a second plot can follow.
        nxt = blob.find(b"\nTitle:", pos)
        pos = len(blob) if nxt < 0 else nxt + 1
    if not np.all(np.isfinite(data)):
        raise RawError(f"{path}: data holds a value that is not finite")
    plot = {"name": header.get("plotname", ""), "vars": names,
            "data": {name: data[:, i] for i, name in enumerate(names)}}
    return plot, pos


def find(plot, name):
    """The vector of a plot by name, or RawError if it is not there."""
    name = name.lower()
    if name not in plot["data"]:
        raise RawError(f"no vector {name!r} in plot {plot['name']!r} (has: {', '.join(plot['vars'][:12])})")
    return plot["data"][name]
