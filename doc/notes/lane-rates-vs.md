# Vs at the slower rates

## What failed

The lane at 0.6 Gb/s (long profile, k = 7, ss_hot, commit 65f8011, transistor lane with the drawn blocks extracted) reached 420.3 mV on Vs against the project row's 420 mV, 5 % over 12.5 mV x (27 + 5). Its lowest Vs, 385.1 mV, is within the row. The same bench at 1.2 Gb/s stayed within 386.9 to 410.4 mV, and lane_long at 2.4 Gb/s within its rows.

## Cause

The driver's load on Vs follows the data. A bit that follows its opposite (a transition bit) draws about Vs/200, and a repeated bit draws more, because its main and post legs oppose each other. At k = 7 the repeated bit draws about 1.5 times as much. A stretch of alternating bits therefore lowers the load by about 0.5 mA below the PRBS7 mean for as long as it lasts.

tx_vreg's loop takes tens of nanoseconds to answer a load step (about 130 ns to recover from the turn-on step, the note on the lane's DC start), so over a few nanoseconds only the 199 pF decap answers, and Vs rises at about 2.5 mV/ns. At 0.6 Gb/s the seven alternating bits ahead of the peak last 11.7 ns, and Vs rose from 390.4 to 420.3 mV over them. The same bits last 5.8 ns at 1.2 Gb/s and 2.9 ns at 2.4 Gb/s, so the excursion roughly halves with each doubling of the rate. The peak is a property of the regulator and the data at a low rate, not of the bench, whose DC split only sets the start.

## Fix (not made)

The row is missed by 0.3 mV and stays missed at its best figure. By the charge balance above, about 10 % more decap (about 220 pF) takes about 2.7 mV off this 30 mV excursion. A faster loop would do the same without area, but it moves every regulator row (settle, start-up, load step), so it needs the regulator's benches at every corner again. Neither has been tried. A change to tx_vreg must be followed by `make vreg`, the lane benches and `make lane-0g6`.
