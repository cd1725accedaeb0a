# ------------------------------------------------------------------------------------------------
# errors.py                    bad measurement input and its common checks
# ------------------------------------------------------------------------------------------------

import numpy as np


class MeasurementError(ValueError):
    """Input that the measurement cannot use: truncated, garbled or inconsistent."""


def numeric_row(values, name):
    """values as one row of numbers, or a MeasurementError that names them."""
    try:
        row = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is garbled: {error}") from None
    if row.dtype.kind not in "iuf":
        raise MeasurementError(f"{name} is not numeric (dtype {row.dtype})")
    if row.ndim != 1:
        raise MeasurementError(f"{name} must be one row of values, got shape {row.shape}")
    return row
