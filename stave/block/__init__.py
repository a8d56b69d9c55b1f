"""Reads and compares the routed central block: routing, timing, pin access and the cells in it."""


class BlockError(Exception):
    """A flow output that is missing, garbled or out of its limit."""
