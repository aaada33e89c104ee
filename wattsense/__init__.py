"""Measurement code for the wattsense current-sense front end."""


class MeasurementError(Exception):
    """A waveform or result that cannot give a valid figure."""
