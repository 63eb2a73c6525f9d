"""Measurements on ngspice wrdata waveforms for the sardriverbuffer benches."""
