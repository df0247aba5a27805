class MeasureError(ValueError):
    """A waveform or parameter file that a measurement cannot use."""
