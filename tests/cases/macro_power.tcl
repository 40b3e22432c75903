# ==============================================================================
# macro_power.tcl  Known supply currents for the macro bench's power measure
# ==============================================================================
# Each case: name, supply volts, load current PWL in uA drawn from vdd, run
# length in ns, the vdd source present or not, then the expected power_uw and
# points_per_cycle, or "error". The window runs from 100 ns to 300 ns, ten cycles
# of 20 ns, and the current outside it differs, so a shifted window shows.

set cases {
    {steady        1.8  {0 300 99 300 100 100 300 100 301 300}         400 yes {180 21}}
    {step_inside   1.8  {0 300 99 300 100 100 200 100 201 200 300 200
                         301 300}                                       400 yes {270 21}}
    {low_supply    1.62 {0 300 99 300 100 100 300 100 301 300}         400 yes {162 21}}
    {supply_fed    1.8  {0 -300 99 -300 100 -100 300 -100 301 -300}    400 yes {-180 21}}
    {short_run     1.8  {0 300 99 300 100 100 300 100 301 300}         250 yes error}
    {no_supply     1.8  {0 300 99 300 100 100 300 100 301 300}         400 no  error}
}
