# =============================================================================
# __init__.py  Waveform measurements for the TANSY oscillator benches
# =============================================================================

from .errors import MeasureError
from .pulses import pulses, refires
from .spectra import band_power
from .timing import (
    crossings,
    delays,
    frequency,
    last_period,
    mean_between,
    periods,
    rising_edges,
    value_at,
    worst_deviation,
)
from .wrdata import column, read_columns

__all__ = [
    "MeasureError",
    "band_power",
    "column",
    "crossings",
    "delays",
    "frequency",
    "last_period",
    "mean_between",
    "periods",
    "pulses",
    "read_columns",
    "refires",
    "rising_edges",
    "value_at",
    "worst_deviation",
]
