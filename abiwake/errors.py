"""Errors shown to the user"""


class AbiwakeError(Exception):
    """An error with a message meant for the user, printed without a traceback."""


class InputError(AbiwakeError):
    """A missing, garbled or inconsistent input file."""


class ToolError(AbiwakeError):
    """A missing tool or a failed tool run."""
