# Time step stall in the model's cco deck at fast_cold

The model bench stopped at fast_cold in a clean-clone sign-off run: the cco deck of model/blocks/ ended with
"Timestep too small ... trouble with node vbc" at 569 ns, inside the +50 uA step of its staircase, while the same
deck had run at typical, slow_cold and fast_hot. It ran at reltol = 5e-4, which the deck already needed against
the stall at iref (loop-timestep-iref.md).

The failed run was repeated on its own netlists at reltol = 2e-4 and 1e-4. At 2e-4 it completed, in 338 s of CPU
against about 190 s at 5e-4. Running every corner at 2e-4 would cost about two and a half minutes of CI, so the
deck runs at 5e-4 and, only after a stall, once more at 2e-4 (matcid/blocks.py prints the rerun in the bench's
log). The cause of the stall is not known; it moves between corners as the stall at iref does.
