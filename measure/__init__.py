"""DAMSEL waveform measurements."""
