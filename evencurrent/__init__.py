"""evencurrent"""

from .errors import EvError
from .library import Library

__all__ = ["Library", "EvError"]
