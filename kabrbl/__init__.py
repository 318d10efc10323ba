"""kabrbl measurements, margins and model."""

import os


def waveform_path(argv, name):
    """The waveform file: the first argument, else NAME in the sign-off run folder, else None."""
    if argv:
        return argv[0]
    if "SIGNOFF_DIR" in os.environ:
        return os.path.join(os.environ["SIGNOFF_DIR"], name)
    return None
