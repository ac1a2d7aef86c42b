# ============================================================================
# __init__.py    Phase-domain model and loop design
# ============================================================================

import os

# One thread for NumPy's linear algebra. The benches run beside one another and beside ngspice, and
# OpenBLAS's own threads took the machine's eight cores for 1.4 times the speed at 5.6 times the CPU
# (3000 solves of 200 x 200, this machine). A value set outside is kept.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
