# ---------------------------------------------------------------------------
# echela/__init__.py : Echela VGA measurement package
# ---------------------------------------------------------------------------
"""Measurement code for the Echela VGA benches."""

from .raw import RawError, read_raw
from .spectrum import TwoTone, two_tone
from .settling import SettlingError, settling_time, tone_envelope

__all__ = ["RawError", "read_raw", "TwoTone", "two_tone", "SettlingError", "settling_time", "tone_envelope"]
