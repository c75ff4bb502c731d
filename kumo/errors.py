"""Errors that stop a generator before it writes anything."""


class KumoError(Exception):
    pass


class SizeError(KumoError):
    """A device size that the kit's models or the slice template cannot take."""


class SizesFileError(KumoError):
    """sizes.toml is missing, unreadable or lacks a value that a generator reads."""
