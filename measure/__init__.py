from measure import raw, step, tones, window

__all__ = ["raw", "step", "tones", "window"]
