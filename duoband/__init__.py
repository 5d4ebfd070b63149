"""Measurement and model code of the bogwood-duoband front end."""

import os

# One thread a job: the benches run side by side under signoff, and numpy's BLAS would otherwise
# start a thread a core in each.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
