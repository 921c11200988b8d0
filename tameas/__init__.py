"""Edge-time measurements for the radtwist-timeamp benches."""


class MeasureError(Exception):
    """A figure that cannot be measured. The message names the file and the cause."""
