# Test input with made-up values, laid out as a characteriser result
cell dt_inv_1
corner tt_025C_0v50
process tt
vdd 0.5
temp 25
area 50.048
slews {1e-9 4e-9 1.6e-8}
loads {5e-16 2e-15 8e-15 3.2e-14}
pins {
    A {direction input capacitance 2.1e-15 rise_capacitance 1.9e-15 fall_capacitance 2.1e-15 fanout_load 1
       equivalent_rise 1.9e-15 equivalent_fall 1.8e-15 charge_rise 2e-15 charge_fall 2e-15 equivalent_slew 4e-9}
    Y {direction output function "!A" max_capacitance 5e-14 max_fanout 8}
}
arcs {
    {pin Y related A sense negative_unate
     cell_rise {{1e-9 2.15e-9 6.02e-9 2.131e-8} {2.4e-9 3.61e-9 8.853e-9 2.4287e-8} {6.7e-9 8.12e-9 1.4076e-8 3.0518e-8}}
     cell_fall {{8.1e-10 1.73e-9 4.88e-9 1.732e-8} {1.95e-9 2.93e-9 7.1234e-9 1.9741e-8} {5.52e-9 6.64e-9 1.1482e-8 2.4913e-8}}
     rise_transition {{1.3e-9 3.02e-9 9.41e-9 3.467e-8} {3.3e-9 4.71e-9 1.0956e-8 3.5311e-8} {1.172e-8 1.236e-8 1.7245e-8 3.9902e-8}}
     fall_transition {{1.05e-9 2.44e-9 7.62e-9 2.808e-8} {2.67e-9 3.81e-9 8.873e-9 2.86e-8} {9.49e-9 1.001e-8 1.3967e-8 3.2318e-8}}
     rise_power {{3e-15 3.12e-15 3.41e-15 4.07e-15} {3.38e-15 3.47e-15 3.73e-15 4.36e-15} {4.55e-15 4.61e-15 4.8e-15 5.39e-15}}
     fall_power {{2.2e-15 2.31e-15 2.57e-15 3.18e-15} {2.56e-15 2.64e-15 2.88e-15 3.46e-15} {3.61e-15 3.67e-15 3.7e-15 4.4e-15}}}
}
leakage {{when "!A" watts 1e-9} {when "A" watts 2.3e-9}}
body_current {A {0 1.5e-12 1 4.2e-11}}
