"""Errors"""


class EvError(Exception):
    """Bad input or a missing tool or file; the command lines exit 2 on it."""
