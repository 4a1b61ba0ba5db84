# =============================================================================
# errors.py  Error raised by failed measurements
# =============================================================================


class MeasureError(ValueError):
    """Raised when a waveform file or a measurement cannot give an answer."""
