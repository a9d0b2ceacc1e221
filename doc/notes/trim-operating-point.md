# Trim: no operating point for one mismatch sample

With the revised cells, the trim testbench's fifth mismatch sample at tt found no operating point at code 0 (timestep too small at p1), so the `f0_mismatch` and `q_mismatch` rows had no value. The other codes of the same sample converged from the previous solution.

The filter fixture of the command testbenches (`scripts/bench.py`) now gives the same starting guess for z, p1 and D as stab_input does. It only starts Newton's iteration and holds no node. All five samples now converge at tt.
