"""The band that a run is read at: its centre frequency and the match band around it.

Aqunel comes in two bands from the same four drawn cells: the 24 GHz top level of
spice/aqunel.spice and the 17 GHz one of spice/aqunel17.spice. Every deck of benches/ takes the
band as a parameter, ``.param band=24`` by default, and a configuration for 17 GHz sets
``params = {band = 17}`` on its corners. signoff appends those params after the deck's own and sets
SIGNOFF_<PARAMETER> in the environment of every post and command, so the deck and the Python that
reads it take the band from the same corner entry: SIGNOFF_BAND here.

Without SIGNOFF_BAND the band is 24 GHz. Any other value than 24 or 17 fails, so a run is never
read at a band that it was not simulated at. The readers that run outside signoff (make typ, the
datasheet plots, the back-off sweep, the model summary, the mismatch table) take the same variable.
"""

import os

from .wrdata import DataError

VARIABLE = "SIGNOFF_BAND"
DEFAULT_GHZ = 24
# the top level of each band, with the name of its whole-LNA subcircuit
TOPS = {24: ("spice/aqunel.spice", "aqunel"), 17: ("spice/aqunel17.spice", "aqunel17")}
BANDS_GHZ = tuple(TOPS)
# the configuration that signs each band off
CONFIGS = {24: "signoff/aqunel.toml", 17: "signoff/aqunel17.toml"}
# the match band is the centre +-0.5 GHz
MATCH_HALF_WIDTH = 0.5e9


class BandError(DataError):
    """A band that no top level is drawn for."""


def band_ghz(environ=None):
    """The band centre in GHz, 24 or 17, from SIGNOFF_BAND; 24 when it is not set."""
    environ = os.environ if environ is None else environ
    text = environ.get(VARIABLE)
    if text is None:
        return DEFAULT_GHZ
    known = " or ".join(f"{band}" for band in BANDS_GHZ)
    try:
        value = float(text)
    except ValueError:
        raise BandError(f"{VARIABLE}='{text}' is not a band; it must be {known} (GHz)") from None
    for band in BANDS_GHZ:
        if value == band:
            return band
    raise BandError(f"{VARIABLE}={text.strip()} is no band of Aqunel; it must be {known} (GHz)")


def center(environ=None):
    """The band centre in Hz."""
    return band_ghz(environ) * 1e9


def match_band(environ=None):
    """The match band in Hz, the centre +-0.5 GHz."""
    middle = center(environ)
    return (middle - MATCH_HALF_WIDTH, middle + MATCH_HALF_WIDTH)


def top_level(environ=None):
    """The top-level netlist of the band, relative to the project root, and its subcircuit name."""
    return TOPS[band_ghz(environ)]


def ghz(frequency):
    """A frequency in Hz as GHz for labels: 24, 23.5."""
    return f"{frequency / 1e9:g}"


def configuration(environ=None):
    """The sign-off configuration of the band, relative to the project root."""
    return CONFIGS[band_ghz(environ)]
