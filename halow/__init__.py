"""Readouts and bench scripts of the ammis-halow LNA."""
