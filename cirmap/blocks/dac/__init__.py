"""Slave current DAC cells."""

from cirmap.blocks.dac import unit  # noqa: F401
