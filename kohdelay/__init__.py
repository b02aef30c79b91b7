"""Kohdelay fit, measurements and trim search."""

import os

# The matrices here are tiny and the machines are shared, so BLAS gets one thread.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
