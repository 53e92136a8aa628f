"""Slave current DAC cells."""

from cirmap.blocks.dac import core, switch, unit  # noqa: F401
