class MeasureError(Exception):
    """A run folder that cannot give a trustworthy figure."""
