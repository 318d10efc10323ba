"""kabrbl measurements, margins and model."""

import os

import numpy as np


def waveform_path(argv, name):
    """The waveform file: the first argument, else NAME in the sign-off run folder, else None."""
    if argv:
        return argv[0]
    if "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return None


def read_wrdata(path):
    """(names, values) of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as stream:
        names = stream.readline().split()
        rows = [line.split() for line in stream if line.strip()]
    if not names:
        raise ValueError(f"{path}: no header line")
    if not rows:
        raise ValueError(f"{path}: no waveforms")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    return names, values
