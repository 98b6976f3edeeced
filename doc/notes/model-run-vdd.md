# model: the model runner kept its supply at 1.8 V at every corner

**Failure.** In loop bench run l7 the model run of the two-run form (the loop's register
writes in manual mode, the model's own 600 MHz code from its ring deck) lost lock at
ss_125C_1v71 and ff_n40C_1v89: before the first pulse the ring made 98.24 edges a reference
period at ss (614 MHz) where its table gave 600 MHz at that code, and the pulse then walked
round the ring by about 2 edges a cycle (locked_model = 0; err_dev 3.8 edges). At typical it
locked.

**Cause.** model/tiavo_model_run.sv starts with `vdd = 1.8`, and the ring model adds
dfdv_mhz_per_v x (vdd - vdd_nom): 164 MHz/V x 0.09 V, about +15 MHz at ss_125C_1v71 (1.71 V)
and -15 MHz at ff_n40C_1v89 (1.89 V). The model bench never showed it: its SAR calibrates
at whatever supply the model has, so it found a code about 15 MHz / K away from the true one
and every row it judges followed from there. The logic bench sets vdd to vdd_nom itself.

**Fix.** The runner sets vdd to the parameter file's vdd_nom once the parameters are read;
a script's vdd command still moves it. The same model run from the run-l7 block decks then
locked at ss and ff (err_dev 0.16 edge at both). The model bench's figures after the mend are
those of run m4 in the README.
