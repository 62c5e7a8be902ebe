"""The project's error type: a clear message, and a non-zero exit from the command lines."""


class EvError(Exception):
    """Bad input or a missing tool or file; the message names what is valid."""
