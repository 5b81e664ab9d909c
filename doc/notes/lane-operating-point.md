# Lane run voided by a warning of the operating point search

## What failed

In the CI run of commit 5c475c1 (2026-12-20) lane_long at ss_hot gave no figure. The bench stopped with "ngspice failed on lane.cir (exit 0): Warning: singular matrix: check node xlane.xvreg.ez", after the transient had run to its stop and written every waveform.

## Cause

The line came from the search for the operating point, not from the transient. At ss_hot with the wider tx_clkbuf and tx_mux41 flops, dynamic and true gmin stepping both met a singular matrix at the regulator's error node and gave up, and source stepping then completed. The bench read any line with "singular matrix" as a failed run, wherever it stood in the log.

## Fix

`benchlib.log_errors` passes a singular matrix only when it stands before the transient starts and a later stepping method completes with no error in between. Any other error line, and a singular matrix in the transient, still void the run (tests/test_benchlib.py).
