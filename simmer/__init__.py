class MeasurementError(Exception):
    """A result that cannot give a figure: a bad input or a broken rule."""
