"""Utflip: single-event-upset critical charge of standard-cell registers (sky130)."""

import os as _os

# One BLAS/OpenMP thread per process, set before numpy loads: the solver's matrices are tiny
# (tens of nets) and parallelism comes from the process pool. Multi-threaded OpenBLAS in each of
# 8 pool workers spun on the busy cores: one solver search at 0.7 V, -50 C (pseudo-transient DC
# points) took 32 s of wall time instead of 0.9 s. A value set by the user is kept.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    _os.environ.setdefault(_var, "1")

__version__ = "0.1.0"
