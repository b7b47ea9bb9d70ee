# =============================================================================
# __init__.py  DIVRESO measurement package
# =============================================================================


class MeasurementError(Exception):
    """A figure cannot be measured from the data it was given."""
