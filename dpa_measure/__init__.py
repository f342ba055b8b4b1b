"""Measurements on ngspice output for the dpa benches."""
