"""Hand analysis as code."""
