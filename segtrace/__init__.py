"""Trim, reconstruction and error model of the segtrace waveform probe."""
