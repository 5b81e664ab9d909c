# Lane operating point found by the transient method

## What failed

In the CI run of commit 4055bea (`.ci/run` on a clean clone, 2026-12-21), lane_long at ff_cold ran its whole lane deck and wrote its waveforms, but the bench failed on its log. ngspice had printed `singular matrix: check node xlane.xmux41.bm13` six times while it searched for the DC point, and the bench counts a singular matrix as a failure unless the operating point search recovers from it. Every other lane run of that CI run printed the same kind of warning and passed.

## Cause

At ff_cold the operating point search ran out of its stepping methods. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and ngspice then found the DC point with its last method, a transient operating point, which it reported as `Transient op finished successfully`. The bench's log check only took `stepping completed` as a recovery, so it voided a run whose DC point ngspice had found. bm13 is the output of a tree NAND of the pulse select (windows 1 and 3 of dm), a driven node, not a floating one. The other corners recovered by source stepping.

## Fix

`bench/benchlib.py` now also takes `Transient op finished successfully` as a completed method, before any analysis runs. A singular matrix during the transient, or a transient operating point that does not report success, still voids the run, and `tests/test_benchlib.py` has a case for each. The waveforms of the voided run gave 78.0 mV, 0.77 UI, 0 errors in 254 bits and 6.33 pJ/bit when analysed offline with the same measurement code, and the next CI run (commit efdd4e2) gave the same figures and a model error of 1.1 %.
