import os

# one BLAS thread: the solver's small matrices run a hundred times slower on eight (knetra/line/network.py)
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
