# Comparator offset from the load resistors

The first two-stage cut had 1u x 31u rppd loads in the first stage and 0.5u x 40u in the second. With 8 fixed-seed samples at tt, bench/tb_cmp.sp (schematic) gave offsets from -1.16 to +0.41 mV at 31 mV common mode, a sample sigma of 0.56 mV against the 0.5 mV target.

A DC run of the comparator alone (hand run, 30 seeds, first and second stage outputs divided by their gains of 4 and 22.8) split the spread into its sources. The transistors alone gave 0.26 mV referred to the input, and the rppd loads alone gave 0.31 mV. The first stage pair runs in moderate inversion (gm/Id about 12), so a load mismatch of a few tenths of a percent is worth a few tenths of a millivolt at the input.

The loads were widened to 2u x 62u (first stage) and 1u x 80u (second stage) at the same resistance. The resistors alone then gave 0.15 mV over 30 seeds, and the transistors alone 0.32 mV over 60 seeds, for an expected total near 0.38 mV with the latch included.
