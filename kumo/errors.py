"""Errors that stop a generator before it writes anything, and the reading of the TOML files that they name."""

import tomllib


class KumoError(Exception):
    pass


class SizeError(KumoError):
    """A device size that the kit's models or the slice template cannot take."""


class SizesFileError(KumoError):
    """sizes.toml is missing, unreadable or lacks a value that a generator reads."""


def read_toml(path, error=KumoError):
    """The tables of a TOML file; a missing or garbled file raises error, naming the path."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None
