# Wide Icarus ports in d_cosim

## What failed

With the 43-bit output vector of cosim_lane in one port, ngspice stalled as soon as some output bits went high. With a 64-bit port it ran, but the bits reached the wrong nodes.

## Cause

Probe modules showed that the Icarus bridge of d_cosim handles ports of up to 32 bits correctly. In a 33-, 41- or 48-bit port, a high bit in the low 32 at or above the width modulo 32 stalled ngspice. In a 64-bit port, bits 0 and 2 appeared on the nodes of bits 32 and 34 and bit 42 did not appear at all.

## Fix

Each wrapper sends its output vector as two ports, dout_low with bits 31 to 0 and dout_high with the rest. d_cosim takes the ports in declaration order, each from its most significant bit, and `bench/cosim.py` lists the nodes in that order. In ngspice the instance still has one input and one output vector.
