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


def write_through(path, text):
    """Write text to path by way of a temporary file beside it, so a failed run leaves no half file."""
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_suffix(".tmp")
    temporary.write_text(text)
    temporary.replace(out)
