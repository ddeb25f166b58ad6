"""Corner-aware sizing of the kokif front-end blocks."""

__version__ = "0.1.0"
