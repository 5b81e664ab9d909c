# tx_drv layout: failures met and fixed

These came up while the driver layout and its bench were brought to a clean sign-off.

## Metal3 area on one-row groups

The first drawing failed DRC on M3.d (minimum Metal3 area, 0.144 um2) at four places. The one-leg groups (mup0, pup0, mdn0, pdn0) have a leg in one row only, so their strap spine held a single via and was 0.2 x 0.3 um. Every spine now runs at least 0.375 um past its outer vias, which gives 0.2 x 0.75 um at the least.

## Gate pins off their metal

Once the gate pins moved from the top and bottom edges to the rail axis, the one-row gate spines no longer reached the pin, and DRC reported Pin.f_M3 with LVS failing with it. The pin's height is now added to the spine's span.

## TopMetal1 wider than 30 um

Taking the vs and vss plates over the whole switch rows made them 41 um wide, and DRC asked for slits (Slt.c.TM1, at most 30 um without a slit). The plates now reach 12 um past each side of their rail, 29 um in all, and still cover the gate bands.

## Gate wiring three to four times the estimate

With the gate tracks 0.5 um apart and the gate pins at the cell edges, the extraction gave 126 fF on gmup5 and 28 fF on gmup0 (the estimate outside the block is 29.6 and 4.8 fF), half of it coupling to the next track. The tracks are now 1 um apart, the largest groups have the tracks next to the switches (shortest gate stubs), and the gate spines end at the rail axis where the pins are. gmup5 came down to 72.5 fF and gmup0 to 16.0 fF.

## ngspice control expressions

In a `.control` block, `let found = (swing > 0.05) * ...` is read as an output redirect: ngspice wrote a file named `0.05)` and the comparison never ran, so the bench printed no figure. Use `gt`, `lt` and `ge` in control expressions. An `.ac` run at one frequency gives scalars, and `cpad_f[0]` then fails with "indexing a scalar".

## Hand runs of a signoff deck

Rerunning a `run.sp` from a signoff run folder by hand fails with "Unable to find definition of model ...psp" unless `libs.tech/ngspice/.spiceinit` is copied beside the deck and `PDK=ihp-sg13g2` is set, because the PSP models are loaded from the OSDI file that it names.
