"""FARQ phase-domain model, divider sizing and waveform measurements."""
