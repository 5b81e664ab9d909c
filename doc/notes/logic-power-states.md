# Logic power states

The power states live in tx_seq beside the bring-up, and tx_regs holds POWER and RATE. The note on the lane logic gives the states, their outputs and their timing in word clocks. This note records what went wrong while they were added.

With them in, the logic bench gave `failures = 0` and `unknown_outputs = 0` with 25 cocotb cases, and the flow bench gave 0.093 ns of setup slack, 0.079 ns of hold slack, no router or DRC violation and 2,349 cells on the routed layout (worktree runs of 2026-12-23 on commit 589a023, one `signoff sim` each). The flow took 8.6 CPU minutes and 7.5 minutes of wall time on four threads.

## Wider STATUS in the d_cosim wrappers

STATUS[5] widened tx_ctrl's status from 5 to 6 bits. cosim_lane packs `dut.status` into its 45-bit output vector, whose layout bench/cosim.py fixes, and its logic-only run prints STATUS for bench/lane.py, which expects exactly `10001`. A 6-bit status would have shifted mark off the vector and made the lane benches refuse the logic. The wrapper now packs and prints `dut.status[4:0]`, and the parked bit stays inside the logic.

## New tx_seq input in cosim_cal

cosim_cal instantiates tx_seq without tx_ctrl. Left unconnected, the new power input would float, and every next state of the sequencer would go unknown. The wrapper ties it to 0, so its calibration run is the same as before.

## Enum select in Icarus

Icarus 13 refused `next_state = to_sleep ? SLEEP : STANDBY` ("This assignment requires an explicit cast"), although both arms are labels of the same enum. The leave step picks its parked state with an if and else instead.

## Word clocks counted late in the P3 case

The first version of the cocotb case with rext open wrote POWER and read it back straight after PROFILE = 1 with SETTLE = 0. The PU search had already started when the bring-up count began, so the case read 101 word clocks of calibration against the model's 105. The case now sets SETTLE = 8, and its writes end inside the 32 word clocks of the settle.

## Idle word cut at the pads

The first leave step held high speed for two word clocks after the write, one data word and one idle word on ser8. The data reach the pads about 4.2 ns after ser8 at 2.4 Gb/s, so park cut the idle word after about 2.3 ns, and the pads never carried a whole idle word before they parked. The leave step now lasts three word clocks, so a second idle word follows the first on ser8 and park cuts only that one.
