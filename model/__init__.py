from .filter import Filter
from .loop import Loop, integrate_loglog, reference_spectrum

__all__ = ["Filter", "Loop", "integrate_loglog", "reference_spectrum"]
