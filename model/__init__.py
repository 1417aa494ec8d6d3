from .coldstart import NotSettled, read_timing, sequence, settling
from .filter import Filter, fit_measured
from .loop import Loop, integrate_loglog, reference_spectrum, steered_density

__all__ = ["Filter", "fit_measured", "Loop", "integrate_loglog", "reference_spectrum", "NotSettled", "read_timing",
           "sequence", "settling", "steered_density"]
