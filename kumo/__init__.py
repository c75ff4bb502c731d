"""kumo: I/O slices for SKY130 at 1.8 V, generated from laygo2 templates and grids."""

__version__ = "0.1.0"
