"""Measurements on Vieko bench waveforms."""
