# Test input with made-up values, laid out as a characteriser result
cell tg_xor2_1
corner tt_025C_0v50
process tt
vdd 0.5
temp 25
area 120.115
slews {2e-9 8e-9}
loads {1e-15 4e-15 1.6e-14}
pins {
    A {direction input capacitance 4.1e-15 rise_capacitance 3.9e-15 fall_capacitance 4.3e-15}
    B {direction input capacitance 3.3e-15 rise_capacitance 3.2e-15 fall_capacitance 3.4e-15}
    X {direction output function "A ^ B" max_capacitance 4e-14}
}
arcs {
    {pin X related A sense non_unate
     cell_rise {{3.12e-8 3.55e-8 4.91e-8} {3.47e-8 3.93e-8 5.34e-8}}
     cell_fall {{2.84e-8 3.21e-8 4.46e-8} {3.19e-8 3.6e-8 4.87e-8}}
     rise_transition {{4.4e-9 8.1e-9 2.07e-8} {4.9e-9 8.6e-9 2.12e-8}}
     fall_transition {{3.6e-9 6.7e-9 1.71e-8} {4.1e-9 7.1e-9 1.76e-8}}
     rise_power {{9.1e-15 9.4e-15 1.02e-14} {9.8e-15 1.01e-14 1.08e-14}}
     fall_power {{7.7e-15 8e-15 8.7e-15} {8.3e-15 8.6e-15 9.3e-15}}}
    {pin X related B sense non_unate
     cell_rise {{2.96e-8 3.39e-8 4.75e-8} {3.3e-8 3.75e-8 5.17e-8}}
     cell_fall {{2.71e-8 3.08e-8 4.33e-8} {3.05e-8 3.46e-8 4.73e-8}}
     rise_transition {{4.3e-9 8e-9 2.06e-8} {4.8e-9 8.5e-9 2.11e-8}}
     fall_transition {{3.5e-9 6.6e-9 1.7e-8} {4e-9 7e-9 1.75e-8}}
     rise_power {{8.6e-15 8.9e-15 9.7e-15} {9.2e-15 9.5e-15 1.03e-14}}
     fall_power {{7.3e-15 7.6e-15 8.3e-15} {7.9e-15 8.2e-15 8.9e-15}}}
}
leakage {{when "!A&!B" watts 4.1e-9} {when "!A&B" watts 5.2e-9} {when "A&!B" watts 4.9e-9} {when "A&B" watts 6.3e-9}}
