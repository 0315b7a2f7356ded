# Test that passed a kick of half its charge

## What was seen

A planted copy of the kick source with half the charge (a triangle peak of charge/width instead of
2 charge/width) was stopped by the estimate's own charge check at ss ("1.5e-16 C injected, 3e-16 C
planned"), but the unit test of the kick source passed on it, as did every other test.

## Cause

The test compared the integrated pulse with `pytest.approx(0.3e-15)`. pytest.approx keeps an absolute
tolerance of 1e-12 beside the relative one, even when rel is given, so any two numbers below a
picosecond or a femtocoulomb compare equal.

## Fix

The jitter tests compare through one helper that sets the absolute tolerance to zero unless a test
gives its own. With it, the half-charge copy and the copy with the kick sources wired the wrong way
round each fail the kick source test, and the estimate stops on both. Every other test in the suite
that compares seconds, coulombs or farads through pytest.approx without abs=0 has the same blind spot.
