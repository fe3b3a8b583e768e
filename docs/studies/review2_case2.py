"""Second review, case 2: the spread of the largest peak over two cells hides the spread of the other one.
Numbers from the case: cell P 300 uA (sigma 9 uA), cell Q 200 uA (sigma 30 uA), 30 samples, seed 2.
Run: .venv/bin/python docs/studies/review2_case2.py"""

import numpy as np

rng = np.random.default_rng(2)
p, q = rng.normal(300, 9, 30), rng.normal(200, 30, 30)
largest = np.maximum(p, q)
spread = lambda x: x.std(ddof=1) / x.mean()
print(f"sigma/mean of the largest = {spread(largest):.3f}, of P = {spread(p):.3f}, of Q = {spread(q):.3f}; "
      f"Q is the largest in {(q > p).sum()} of 30")
