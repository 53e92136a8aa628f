"""Hand calculations of the sizing, kept as code."""
