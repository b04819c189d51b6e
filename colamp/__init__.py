from pathlib import Path


class ColampError(Exception):
    """A measurement that cannot be made, with the reason as its message."""


def read_ascii(path, what, error):
    """The text of a plain ASCII input file, or error naming what the file is."""
    try:
        return Path(path).read_text(encoding="ascii")
    except OSError as failure:
        raise error(f"{path}: cannot read {what} ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: {what} is not plain text") from None
