# Raw file reading for the post scripts
from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(ValueError):
    pass


def read_raw(path):
    """The single plot of one ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")

    # spicelib raises many exception types on a damaged file, so any of them counts as unreadable
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        count = raw.get_nr_plots()
    except Exception as error:
        raise MeasureError(f"{path.name} is unreadable: {error}") from None
    if count == 0:
        raise MeasureError(f"{path.name} is unreadable: it holds no plot")
    if count != 1:
        raise MeasureError(f"{path.name} holds {count} plots, not 1")
    return raw


def trace(raw, name, filename="raw file"):
    """Samples of one trace, every one of them finite."""
    names = [known.casefold() for known in raw.get_trace_names()]
    if name.casefold() not in names:
        raise MeasureError(f"{filename} has no trace {name}")
    try:
        wave = np.asarray(raw.get_trace(name).get_wave())
    except Exception as error:
        raise MeasureError(f"{filename}: {name} is unreadable: {error}") from None

    if wave.size == 0:
        raise MeasureError(f"{filename}: {name} has no points")
    bad = ~np.isfinite(wave)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise MeasureError(f"{filename}: {name} is {wave[index]} at point {index}")
    return wave


def read_traces(path, names):
    """Named traces of one raw file as numpy arrays."""
    raw = read_raw(path)
    return {name: trace(raw, name, Path(path).name) for name in names}
