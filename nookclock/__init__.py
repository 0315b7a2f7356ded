"""NookClock benches, measurements and loop model."""
