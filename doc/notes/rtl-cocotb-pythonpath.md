# cocotb runner replaces PYTHONPATH

## What was seen

The first closed-loop bench ended with `ModuleNotFoundError: No module named 'nookclock'` inside the simulator, and the pytest wrapper then failed because the bench wrote no figures.

## Cause

`cocotb_tools.runner` builds the simulator's PYTHONPATH from the `sys.path` of the calling process. A PYTHONPATH passed through `extra_env` is overwritten, so the project root never reached the embedded interpreter.

## Fix

tests/rtl/bench_runner.py puts the project root and tests/rtl on `sys.path` before it calls the runner. The wrapper still fails when a bench leaves no figures or runs fewer tests than expected, so a missing import cannot pass as an empty result.
