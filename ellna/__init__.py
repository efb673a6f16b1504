"""Ellna measurement code"""

from ellna.reader import MeasurementError, read_wrdata

__all__ = ["MeasurementError", "read_wrdata"]
