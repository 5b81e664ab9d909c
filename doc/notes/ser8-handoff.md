# ser8 hand-off into tx_mux21

tx_ctrl launches ser8 on the rising edge of sclk, and each tx_mux21 of tx_ser84 captures its two bits on the next rising edge of ck300, which tx_clkdiv places about 2.3 to 2.4 ns after that sclk edge. The logic's flow sees the hand-off through two output delays on ser8, relative to sclk at tx_ctrl's sclk port, so that its setup and hold slack include tx_mux21's setup and hold, the capture delay and 30 % of the sclk period (1.0 ns) of margin on each side. The handoff bench measures them at each corner, `flow/ser8_handoff.sdc` holds the output delays, and the rows handoff_setup and handoff_hold fail when a corner needs more than that file gives.

## Output delays

Take T = 3.333 ns, C as the delay from the sclk edge at tx_ctrl's pin to the capture edge at the tx_mux21 pins, and S and H as tx_mux21's setup and hold. Data launched on one sclk edge must arrive by C - S - 1.0 ns, and data launched on the next sclk edge must not arrive before C + H + 1.0 ns - T. The tool checks the first against T minus the -max delay and the second against minus the -min delay, so

    out_max = T - C_min + S + 1.0 ns
    out_min = T - C_max - H - 1.0 ns

C moves by about 6 ps either way with the bits being captured, so out_max takes the earliest capture edge and out_min the latest. The file takes the largest out_max and the smallest out_min over tt, ss_hot and ff_cold, each rounded outward to 10 ps.

| Constraint in `flow/ser8_handoff.sdc` | Value (ns) | Set by |
|---|---|---|
| `set_output_delay -clock sclk -max` | 2.51 | ss_hot, 2.506 |
| `set_output_delay -clock sclk -min` | -0.06 | ff_cold, -0.0525 with tx_clkbuf drawn (below) |

## The bench

You run it at one corner with `signoff sim signoff/tahven.toml handoff --corner tt`. It simulates the bench phases through tx_clkbuf into tx_clkdiv with the lane's reset, tx_ser84 on ck300 and ck300b, and the extracted tx_mux41 as the load of q, with 60 fF on each output and 5 fF on sclk and wclk for the logic's pins. ser8 comes from sources with 50 ps edges behind 200 ohm, as d_cosim drives it in the lane benches, into the 40 fF routes of tx_ser84.

A capture passes when its output (q for the latch on d0, the flop's slave node xs for d1) crosses mid-rail for the last time no more than 10 % later after the ck300 rising crossing than with the data far away, and is at the right level at the end of its window. That window ends at tx_mux41's retiming edge for q and 450 ps after the edge for xs. Setup and hold are the offsets of the data crossing at the tx_mux21 pin from the ck300 crossing where a capture first fails. Hold is negative when the data may change before the ck300 crossing.

One transient of eight capture edges holds the whole sweep.

| Capture edge | Latches (d0) | Flops (d1) |
|---|---|---|
| 0 | settling | settling |
| 1 and 2 | data 1 ns away, each output's own clock-to-output delay in each direction | the same |
| 3 to 6 | four offsets in each direction, setup on q0 and q1, hold on q2 and q3 | passing offsets, and one failing offset for each role on edge 6 |
| 7 | not measured | one failing offset for each role in the other direction |

Every tx_mux21 captures the same bit on each edge, so all four q switch the same way, which moves the ck300 edge the most. The offsets are fixed fractions of the delay from the bench's ck90 edge to the first ck300 edge, which a short first run finds. That run leaves tx_mux41 out, which moves the edge by about 2 ps, and the sweep measures its own offsets on its own waveforms. The threshold lies between the last passing offset and the first failing one and is interpolated in the logarithm of the push-out. Where the failing capture took the wrong bit, the passing offset is kept.

A flop may fail only where no latch is measured on the next edge, so the flop has one offset on its failing side in each direction, and its figures are the last passing offsets. The wide sweep put them about 30 to 50 ps on the safe side of the flop's threshold. At every corner the flop's hold bound is the larger hold, so out_min may err by up to about 40 ps on the safe side.

The bench takes about 3 CPU minutes at each corner. A threshold outside its window, a failing flop before the last latch edge, or a baseline capture that does not switch stops the bench with an error.

## Figures

Worktree run of 21 December 2026 at commit af9a6bb, schematic with tx_mux41 extracted.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ckdiv falling to sclk rising (ns) | 0.340 | 0.482 | 0.248 |
| ckdiv rising to ck300 rising (ns) | 0.247 | 0.340 | 0.187 |
| Capture delay, sclk at tx_ctrl to ck300 at tx_mux21 (ns) | 2.371 to 2.383 | 2.309 to 2.324 | 2.413 to 2.422 |
| Latch setup, rising and falling data (ps) | 316, 353 | 443, 482 | 245, 249 |
| Latch hold, rising and falling data (ps) | -124, -108 | -157, -139 | -96, -90 |
| Flop setup bound, rising and falling data (ps) | 158, 169 | 216, 230 | 120, 128 |
| Flop hold bound, rising and falling data (ps) | -71, -82 | -98, -112 | -54, -62 |
| out_max (ns) | 2.315 | 2.506 | 2.170 |
| out_min (ns) | 0.022 | 0.107 | -0.035 |
| Latest arrival at ser8 after the sclk edge (ns) | 1.018 | 0.827 | 1.163 |
| Earliest arrival at ser8 after the sclk edge (ns) | -0.022 | -0.107 | 0.035 |
| CPU minutes | 3.1 | 3.1 | 2.9 |

## Budget left to the logic

The latch on d0 sets tx_mux21's setup at every corner, and it takes up to 0.48 ns at ss_hot. With the file's -max of 2.51 ns, ser8 must settle within 0.82 ns of the sclk edge at tx_ctrl's pin, and that time covers the logic's clock tree, its flop's clock-to-Q and any buffer on the output. The slow Liberty of the flow gives sg13g2_dfrbp_1 about 0.5 ns from clock to Q into the 43 fF of a ser8 route and its tx_mux21 pin, which leaves about 0.3 ns for the clock tree and the output. The hold side accepts any arrival from 0.04 ns after the sclk edge on, so about 1 ns of it goes unused.

Moving the capture edge later in tx_clkdiv would move margin from the hold side to the setup side, as far as the logic's shortest path at the fast corner allows, and a stronger input stage for the latch in tx_mux21 would shorten its setup. Neither change is made here. The note on ser8 capture in tx_mux21 and the divider timing note placed the capture edge for a launch window of 0.2 to 1.2 ns with tx_mux21's own setup and hold left out.

## What failed first

The first sweep placed the latch's setup offsets from about 190 ps down to -100 ps, and every latch capture in it failed at tt. The latch's clocked inverter (1 um and 0.5 um) drives xa, which also carries the select's 8 um and 4 um gates, so xa takes about 190 ps from the data edge to mid-rail and the latch needs 0.25 to 0.48 ns of setup. A wide sweep at each corner then showed that every threshold stays within a few percent of one fraction of the clock's insertion delay, and the windows follow that delay.

Baselines taken on the first edge after reset were up to 6 ps short. One tx_mux21 had nothing to switch on that edge, and a q that does not switch shortens the clock-to-output of the other three by about 2.5 ps through the ck300 edge, which is a third of the 10 % criterion. The data now start equal in every tx_mux21, the baselines come from edges 1 and 2, and a flop fails only where no latch is measured after it, because a failed flop leaves q nothing to switch on the next edge.

## Hold bound with tx_clkbuf drawn

With tx_clkbuf drawn and extracted, the handoff bench on a clean clone of commit bc5d406 (`signoff sim signoff/tahven.toml handoff --corner CORNER`) gave out_min of -0.0035, 0.0715 and -0.0525 ns at tt, ss_hot and ff_cold, 26 to 36 ps below the figures above, and out_max of 2.282, 2.460 and 2.150 ns. The balance of the drawn chains put a 9 um gate load pair on the 270 chain's middle node, which also drives tx_clkdiv's clock inverter, so ck300 comes later after sclk. ff_cold then needed more than the -0.04 ns of the file, and handoff_hold missed there. The file's -min is now -0.06 ns, the ff_cold figure rounded outward, so the flow checks the logic's hold against the later capture edge, and the row follows the file. The flow bench's hold slack in the CI run shows whether the logic meets it.

