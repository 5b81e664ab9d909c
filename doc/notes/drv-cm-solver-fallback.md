# drv_cm's solver fallback

drv_cm runs each split under KLU and runs it again under Sparse when KLU finds no operating point. Its check of the error message called a function of the lane bench that the lane's move to Sparse for its probed decks had removed. The first KLU failure would have stopped the bench with an AttributeError instead of the rerun, a loud failure but not the intended one. No CI run met it, because KLU has found the operating point of the driver deck at every corner so far.

The check now lives in drv_cm itself, with a test.
