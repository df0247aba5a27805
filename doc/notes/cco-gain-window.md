# CCO gain window too short at slow_hot

With the cco deck cut from 300 to 240 ns, the input stepped at 150 ns and the gain was measured from 180 ns to the
end of the run. At slow_hot the slower ring gave 9 whole periods in that 60 ns window, fewer than the 10 that
cco_post asks for, so cco_center reported an error at that corner in the clean-clone sign-off run. The deck now runs
to 250 ns, which gives 12 or more periods at every corner, and every corner of bench `cco` ran in the next clean-clone
run (extracted core). cco_post also refuses a run whose input steps inside its zero-input window (40 to 145 ns).
