# ---------------------------------------------------------------------
# __init__.py  Schivo measurement and model package
# ---------------------------------------------------------------------

from schivo.acp import (
    CHIP_RATE,
    acp_dbc,
    adjacent_power_dbc,
    band_power,
    chip_sequences,
    oqpsk_half_sine,
    random_symbols,
    reference_signal,
    spectrum,
    spread,
)
from schivo.measure import (
    carrier_gain_db,
    compression_point_dbm,
    gain_error_db,
    gain_margin_db,
    linearity_error_db,
    linearity_residuals_db,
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
    "CHIP_RATE",
    "acp_dbc",
    "adjacent_power_dbc",
    "band_power",
    "carrier_gain_db",
    "chip_sequences",
    "compression_point_dbm",
    "gain_error_db",
    "gain_margin_db",
    "linearity_error_db",
    "linearity_residuals_db",
    "loop_gain_tian",
    "oqpsk_half_sine",
    "phase_margin_deg",
    "random_symbols",
    "read_figures",
    "read_wrdata",
    "reference_signal",
    "ring_count",
    "settling_error_pct",
    "settling_time",
    "spectrum",
    "spread",
    "step_overshoot_pct",
    "transducer_gain_db",
    "window_mean",
    "worst",
]
