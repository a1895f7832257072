"""Spolt measurements: sine/delay fit, FFT figures, settling arithmetic, waveform reading."""
