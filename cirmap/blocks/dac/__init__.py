"""Slave current DAC cells."""
