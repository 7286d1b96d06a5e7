import os

# numpy's BLAS starts a thread for every core that the process may use, and on eight cores those threads cost
# each post script of a run about a CPU-second; the runs already take one core each
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
