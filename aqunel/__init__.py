"""Post-processing of ngspice results for the Aqunel differential LNA, 24 GHz or its 17 GHz variant."""

from .figures import (
    Pick,
    agc_order,
    agc_range_db,
    max_delta,
    min_k,
    conversion_rejection_db,
    rejection_db,
    transmission_db,
    worst_reflection_db,
    worst_transmission_db,
)
from .noise import noise_figure_db, read_noise
from .sparams import (
    PORTS,
    PortSet,
    find_settings,
    load_setting,
    load_settings,
    mixed_mode,
    read_ac_setting,
    rollett,
)
from .step import StepFigures, step_figures
from .tone import gain_db, tone_phasor, window_mean
from .wrdata import DataError, Wrdata, read_wrdata

__all__ = [
    "DataError",
    "PORTS",
    "Pick",
    "PortSet",
    "StepFigures",
    "Wrdata",
    "agc_order",
    "agc_range_db",
    "find_settings",
    "gain_db",
    "load_setting",
    "load_settings",
    "max_delta",
    "min_k",
    "mixed_mode",
    "noise_figure_db",
    "read_ac_setting",
    "read_noise",
    "read_wrdata",
    "conversion_rejection_db",
    "rejection_db",
    "rollett",
    "step_figures",
    "tone_phasor",
    "transmission_db",
    "window_mean",
    "worst_reflection_db",
    "worst_transmission_db",
]
