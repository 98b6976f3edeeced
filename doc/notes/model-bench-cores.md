# model bench: numpy took every core

**Failure.** The first model bench run on the synthetic parameters used 8.5 s of CPU in
3.9 s of wall time: numpy's BLAS ran the profile fit's least squares on every core, where a
bench gets one.

**Fix.** benches/model.py sets OMP_NUM_THREADS, OPENBLAS_NUM_THREADS and MKL_NUM_THREADS to 1
before it imports numpy (unless the caller has set them).
