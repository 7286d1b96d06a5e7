import os

# numpy's BLAS starts a thread for every core when it loads, which costs each post script of a run about
# a CPU-second; the runs already take one core each
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
