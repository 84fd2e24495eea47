class MeasureError(Exception):
    """A waveform, log or setting that a measurement cannot use."""
