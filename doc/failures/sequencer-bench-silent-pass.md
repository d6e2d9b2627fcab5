# Sequencer bench passed with no measurement

The first version of the sequencer transistor-level bench reported no failure although none of its edges had been measured. Its threshold was taken from v(vdd), which the bench did not save, so every `meas` failed and left its vector undefined. An `if` on an undefined vector is false in the ngspice control language, so every check was skipped and the failure count stayed at zero.

The bench now saves v(vdd), presets every measured vector to -1 before the `meas` lines and fails on any edge that is still negative. A copy of the netlist synthesised from RTL that releases on the sixth clk edge was run through the bench afterwards, and the bench failed as it should.
