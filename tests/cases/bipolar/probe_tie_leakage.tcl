cell probe_tie corner tt_025C_0v50 leakage {{when {} watts 1e-9}}
