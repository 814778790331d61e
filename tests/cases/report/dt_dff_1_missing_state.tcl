# Test input with made-up values, laid out as a sequential characteriser result
cell dt_dff_1
corner tt_025C_0v50
process tt
vdd 0.5
temp 25
area 262.208
slews {1e-9 4e-9 1.6e-8}
loads {5e-16 2e-15 8e-15 3.2e-14}
sequential {clocked_on CLK next_state D state IQ state_inverse IQN}
pins {
    CLK {direction input clock 1 capacitance 2.4e-15 rise_capacitance 2.3e-15 fall_capacitance 2.4e-15 fanout_load 1.1
         equivalent_rise 2.3e-15 equivalent_fall 2.2e-15 charge_rise 3e-15 charge_fall 3.1e-15 equivalent_slew 4e-9
         min_pulse_width_high 1.9e-8 min_pulse_width_low 2.2e-8
         power {rise_power {6.2e-15 6.4e-15 7.1e-15} fall_power {5.1e-15 5.3e-15 5.9e-15}}}
    D {direction input capacitance 1.7e-15 rise_capacitance 1.6e-15 fall_capacitance 1.7e-15 fanout_load 0.8
       equivalent_rise 1.2e-15 equivalent_fall 1.1e-15 charge_rise 2.2e-15 charge_fall 2.3e-15 equivalent_slew 4e-9}
    Q {direction output function "IQ" max_capacitance 5e-14 max_fanout 8}
}
arcs {
    {pin Q related CLK sense non_unate type rising_edge
     cell_rise {{2.1e-8 2.26e-8 2.84e-8 4.95e-8} {2.32e-8 2.48e-8 3.07e-8 5.2e-8} {2.9e-8 3.06e-8 3.66e-8 5.83e-8}}
     cell_fall {{1.84e-8 1.97e-8 2.45e-8 4.18e-8} {2.03e-8 2.16e-8 2.65e-8 4.39e-8} {2.55e-8 2.69e-8 3.19e-8 4.96e-8}}
     rise_transition {{2.6e-9 4.1e-9 1.02e-8 3.51e-8} {2.7e-9 4.2e-9 1.03e-8 3.52e-8} {2.9e-9 4.4e-9 1.05e-8 3.55e-8}}
     fall_transition {{2.2e-9 2.1e-9 8.4e-9 2.87e-8} {2.3e-9 3.6e-9 8.5e-9 2.88e-8} {2.5e-9 3.8e-9 8.7e-9 2.91e-8}}
     rise_power {{1.12e-14 1.13e-14 1.16e-14 -2e-14} {1.14e-14 1.15e-14 1.18e-14 1.26e-14} {1.2e-14 1.21e-14 1.24e-14 1.32e-14}}
     fall_power {{9.6e-15 9.7e-15 9.9e-15 -1e-15} {-1.5e-14 9.9e-15 1.01e-14 1.07e-14} {1.04e-14 1.05e-14 1.08e-14 1.13e-14}}}
}
constraint_slews {1e-9 4e-9 1.6e-8}
constraints {
    {pin D related CLK type setup_rising
     rise_constraint {{6.1e-9 7.4e-9 1.18e-8} {5.2e-9 6.6e-9 1.1e-8} {3.4e-9 4.8e-9 9.3e-9}}
     fall_constraint {{7.3e-9 8.5e-9 1.29e-8} {6.4e-9 7.9e-9 1.21e-8} {4.6e-9 6e-9 1.04e-8}}}
    {pin D related CLK type hold_rising
     rise_constraint {{-1.2e-9 -2.3e-9 -6.1e-9} {-4e-10 -1.5e-9 -5.3e-9} {1.3e-9 2e-10 -3.6e-9}}
     fall_constraint {{-2.1e-9 -3.4e-9 -7.5e-9} {-1.3e-9 -2.6e-9 -6.7e-9} {4e-10 -9e-10 -5e-9}}}
}
leakage {
    {when "!CLK & !D & !Q" watts 4.1e-9} {when "!CLK & !D & Q" watts 4.4e-9}
    {when "!CLK & D & !Q" watts 4.6e-9} {when "!CLK & D & Q" watts 4.2e-9}
    {when "CLK & !D & !Q" watts 3.9e-9}
    {when "CLK & D & !Q" watts 4.5e-9} {when "CLK & D & Q" watts 4.3e-9}
}
body_current {CLK {0 1.6e-12 1 4.5e-11} D {0 1.4e-12 1 3.9e-11}}
