* efficiency.inc test waveforms
* Every 20 ns period repeats four steps, each signal stepping in 1 ps:
*   step   time (ns)  gh   gl   sw (V)  coil (A)  vin current (A)  middle - out (V)
*   high   0 to 5     0    0    3.15    0.3       0.31             0.06
*   fall   5 to 6     3.3  0    -0.7    0.2       0                0.04
*   low    6 to 19    3.3  3.3  -0.25   0.2       0                0.04
*   rise   19 to 20   3.3  0    3.9     -0.1      -0.1             -0.02
* vdrv and vdd deliver 5 mA and 0.1 mA, and out ramps by 0.5 mV/ns from 0.79 V
* (efficiency.inc books its rise on 100 nF).
* The deck sets the switch resistances (ron_hs, ron_ls) itself.

* Supplies, currents drawn by controlled sources
* An independent current source takes no r= on its pwl, so each current
* is a voltage wave copied by a G source.
vvin vin 0 {vin}
vvin_wave vin_wave 0 pwl(0 -0.1 1p 0.31 5n 0.31 5.001n 0 19n 0 19.001n -0.1 20n -0.1) r=0
gvin vin 0 vin_wave 0 1
vvdrv vdrv 0 {vin}
ivdrv vdrv 0 5m
vvdd vdd 0 {vdd}
ivdd vdd 0 0.1m

* sw and the coil current, positive out of sw
vsw sw 0 pwl(0 3.9 1p 3.15 5n 3.15 5.001n -0.7 6n -0.7 6.001n -0.25 19n -0.25 19.001n 3.9 20n 3.9) r=0
vcoil sw coil_return 0
vcoil_wave coil_wave 0 pwl(0 -0.1 1p 0.3 5n 0.3 5.001n 0.2 19n 0.2 19.001n -0.1 20n -0.1) r=0
gcoil coil_return 0 coil_wave 0 1

* Gates inside xdut, as in the macro
.subckt gate_drive common
vgh gh common pwl(0 3.3 1p 0 5n 0 5.001n 3.3 20n 3.3) r=0
vgl gl common pwl(0 0 6n 0 6.001n 3.3 19n 3.3 19.001n 0 20n 0) r=0
.ends gate_drive
xdut 0 gate_drive

* Coil's series drop, middle to out inside xcoil, 0.2 ohm times the coil current
.subckt coil_drop out
vdrop middle out pwl(0 -0.02 1p 0.06 5n 0.06 5.001n 0.04 19n 0.04 19.001n -0.02 20n -0.02) r=0
.ends coil_drop
xcoil out coil_drop
vout out 0 pwl(0 0.79 80n 0.83)
