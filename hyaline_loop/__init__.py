import os

# one thread a worker: the loop model runs its records in a process pool, and a
# threaded linear-algebra library in each process would oversubscribe the cores
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
