"""Waveform measurements for the irotrip benches."""
