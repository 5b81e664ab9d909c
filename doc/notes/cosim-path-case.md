# Co-simulation file not found under a folder with capitals

## What failed

Lane runs in a copy of the project under `/work/exp/L9` (2026-12-20) ended with "STATUS[4] never rises" after the whole transient, although sclk toggled.

## Cause

ngspice lowers the case of a deck's text, so the d_cosim model's path to `cosim_lane.vvp` became `/work/exp/l9/...`, which does not exist. ngspice printed "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 3/0", and ran the lane with the logic's outputs held at zero. The bench read neither line as a failure, and only the missing STATUS[4] stopped it.

## Fix

Both lines are now in the failure pattern of `benchlib.log_errors`, so such a run stops at once with the cause (tests/test_benchlib.py). Run folders with capitals still cannot hold a co-simulated deck, and the project's own folders have none.
