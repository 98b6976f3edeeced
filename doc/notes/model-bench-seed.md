# model bench: an empty seed stopped it under signoff

**Failure.** In the fresh-clone run of `.ci/run` on commit 81f61e9 the model bench stopped
at every corner within a second: "invalid literal for int() with base 10: ''". Every model
row (det_align, lock time, spread, jitter, tracking bandwidth, the random-jitter estimate)
then had no figure.

**Cause.** signoff sets SIGNOFF_SEED for each run and leaves it empty outside its mismatch
samples. The bench read the variable with a default of 1, which applies only when the
variable is missing, so it parsed the empty string. Runs by hand never set the variable and
never met it.

**Fix.** An empty SIGNOFF_SEED takes seed 1, in benches/loop.py and benches/model.py.
`signoff sim signoff/tiavo.toml model --corner tt_025C_1v80` ran the bench under signoff's
own variables after the fix (see the README's record of runs).
