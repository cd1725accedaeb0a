# ------------------------------------------------------------------------------------------------
# errors.py                    exception raised on bad measurement input
# ------------------------------------------------------------------------------------------------


class MeasurementError(ValueError):
    """Input that the measurement cannot use: truncated, garbled or inconsistent."""
