from _pytest.approx import ApproxScalar

# approx compares seconds and farads here, so its absolute floor of 1e-12 would pass any picosecond figure
ApproxScalar.DEFAULT_ABSOLUTE_TOLERANCE = 0.0
