# tx_mux41 testbench traps

The tx_mux41 testbench (bench/tb_mux41.sp) measures its three data sections in one transient with loops of `meas` in its control section. The failures below were met while it gained the PRBS7 section, and each one voided or falsified a run.

## A measure that runs off the end

The crossing loops look for one crossing more than a window holds, to prove that the window holds no extra one. In the last window the stream stopped one period after the window, so the search for that extra crossing found nothing, and `signoff sim` voided the run ("the measure tc found nothing, and other figures rest on it"). The stream now runs two periods past its last window and the transient stops 0.2 ns after the stream, so every output crosses once more after each window while the block works. A block that stops switching still fails the run, as it must.

## Vector names built from loop variables

`let pp_{$name}_{$sig} = pp` and `if pp_{$name}_{$sig} > worst` keep the braces in the name, so the worst-of figures read vectors that did not exist ("vector pp_{prbs}_{dm} is not available"), and one run printed the 0x0086 figure as the worst. Build the name with `set vector = pp_{$name}_{$sig}` and use `let $vector = pp` and `if $vector > worst`, which ngspice expands as intended.

## Phases started all low

Started with all four bench phases low, tx_clkbuf drives every buffered phase high, all four windows open at once and the operating point fails at ss, 1.14 V, -40 C. The bench phases now start as they stand just before ck0 rises (ck180_in and ck270_in high).

## Skew paired by count

Pairing the n-th crossing of dm with the n-th crossing of dmb after a start time paired a crossing with one of the next pulse whenever the start time fell between two partners (3768 ps read where the partners were 17.9 ps apart). Each crossing is now paired with the first crossing of its complement after a point half a UI before it, both ways, and a partner more than half a UI away fails the skew.
