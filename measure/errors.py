class MeasureError(Exception):
    """A record that can't be read or a figure that can't be measured from it."""
