cell probe_tie corner tt_025C_0v50 leakage {{when A watts 1e-9} {when !A watts 2e-9}}
