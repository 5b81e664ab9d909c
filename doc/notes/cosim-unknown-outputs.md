# Unknown logic outputs stall ngspice

## What failed

The first run of cosim_lane in ngspice 45 did not reach 1 ns of simulated time in 10 minutes of CPU. A reduced wrapper with one counter behaved the same, and so did cosim_zcal.

## Cause

d_cosim stalls when an output of the Icarus model is unknown. The registers of the logic are unknown at time zero until the reset edge reaches them, and the power-on reset of the wrapper, derived from an initialised counter, does not give a reliable edge at time zero. A wrapper whose counter was initialised in its declaration ran in 0.05 s, and the same wrapper with the counter left unknown until its first clock stalled.

## Fix

Each wrapper sends every unknown bit as 0 (`raw[i] === 1'b1`). The logic itself is unchanged, and the reset testbench still requires every tx_ctrl output to be known once reset is asserted.
