"""Errors shown to the user"""


class AbiwakeError(Exception):
    """An error with a message meant for the user, printed without a traceback."""


class InputError(AbiwakeError):
    """A missing, garbled or inconsistent input, in a file or in a call."""


class ToolError(AbiwakeError):
    """A missing tool or a failed tool run."""


class UndecidedError(AbiwakeError):
    """A check that could not reach a verdict on its input, which is never a pass."""


class MeasureError(AbiwakeError):
    """A waveform that lacks the event a measurement needs, such as a ramp that never crosses its threshold."""
