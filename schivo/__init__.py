# ---------------------------------------------------------------------
# __init__.py  Schivo measurement and model package
# ---------------------------------------------------------------------

from schivo.measure import (
    carrier_gain_db,
    compression_point_dbm,
    gain_error_db,
    linearity_error_db,
    loop_gain_tian,
    phase_margin_deg,
    ring_count,
    settling_error_pct,
    settling_time,
    step_overshoot_pct,
    transducer_gain_db,
    window_mean,
    worst,
)
from schivo.wrdata import read_figures, read_wrdata

__all__ = [
    "carrier_gain_db",
    "compression_point_dbm",
    "gain_error_db",
    "linearity_error_db",
    "loop_gain_tian",
    "phase_margin_deg",
    "read_figures",
    "read_wrdata",
    "ring_count",
    "settling_error_pct",
    "settling_time",
    "step_overshoot_pct",
    "transducer_gain_db",
    "window_mean",
    "worst",
]
