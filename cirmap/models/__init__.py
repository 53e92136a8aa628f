"""Behavioural models of the DAC: its transfer curve and the array under gradients."""
