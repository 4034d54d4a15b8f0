"""Measurements on ngspice results for the sign-off bench post scripts.

raw     reads ngspice raw files, binary and ASCII
step    -3 dB corner from a step response
tones   two-tone IM3 and tone amplitudes
window  time-weighted mean over a window of an uneven record
"""

from measure import raw, step, tones, window

__all__ = ["raw", "step", "tones", "window"]
