# Model bench traps

Three problems were met while the model bench was built. Each one is fixed in `bench/model.py` or `model/blocks.py`.

## The bench script hides the model package

`bench/model.py` has the same name as the `model` package. Python puts a script's own folder first on its path, so `from model import ...` inside the script imported the script itself and stopped with a circular import. The script therefore moves its own folder behind the project root before it imports anything. A test that imports the model package must also put the project root ahead of `bench/` (as `tests/test_eye.py` does), and a test that needs the script loads it by path under another name.

## One .op a state costs gmin stepping every time

The first levels deck switched the driver state with `alter` and ran one `.op` a state. Each `.op` of the regulator, both pre-drivers and both driver sides started again from nothing and went through dynamic gmin stepping, about 1.9 s of CPU each and 66 s for the 34 states at tt. The deck now drives every bench level from a B-source that follows a stepped state index, so that one `.dc` sweep visits all states and starts each from the last. Vs comes from the regulator deck through 1 ohm, because the regulator loop made the sweep slow again. The levels deck now takes about 10 s.

## .noise with the reference as its input

A `.noise` run that named the vref source as its input warned that the source had no AC value and then stopped with "Too many iterations without convergence". The decks now add a separate source with `ac 1` across 1 kohm, which is no part of the circuit. They also select the sparse solver, because KLU breaks `.noise` in this ngspice.

## The jitter deck's edge count

In the CI run of commit 5c475c1 (2026-12-20) the model bench failed at ff_cold with "dm crossed 15 times after 5.000e-09 s, at least 16 are needed". A word of 0x55AA has 14 edges, and the deck stopped 2 UI after one word, so the count after the settle was 15 to 17 depending on where the serialiser's delay put the edges. The faster tx_clkbuf of that commit moved them enough to drop one. The deck now runs 6 UI past the word (JITTER_TAIL), which holds at least 16 edges at any delay.
