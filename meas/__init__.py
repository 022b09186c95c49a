"""Measurements on asar8 simulation records."""
