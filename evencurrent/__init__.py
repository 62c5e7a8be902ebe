"""evencurrent: current-mode logic cells, replica bias and terminations for IHP SG13G2."""

from .errors import EvError
from .library import Library

__all__ = ["Library", "EvError"]
