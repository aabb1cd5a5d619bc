"""GDS file input"""

from pathlib import Path

import gdstk


def read_gds(path, error):
    """The library in a GDS file in um, or the exception class error with a plain message."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no GDS file at {path}")
    with path.open("rb") as stream:
        header = stream.read(4)

    # Check the HEADER record first, so a foreign or garbled file gets a plain message
    if header != b"\x00\x06\x00\x02":
        raise error(f"{path} is not a GDS file (no GDS header record)")
    try:
        return gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as failure:
        raise error(f"cannot read {path}: {failure}") from failure
