"""The one exception of the package."""


class MeasureError(ValueError):
    """A measurement could not be made from the data it was given."""
