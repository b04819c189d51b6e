class ColampError(Exception):
    """A measurement that cannot be made, with the reason as its message."""
