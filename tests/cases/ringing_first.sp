* measure.inc test: ringing_first
* sw rings back in the first period only
* Written by tests/cases/make_cases.tcl

.param tstart=20n tstop=60n period=20n vin=3.3 vdd=1.8

* Node voltages
vpwm pwm 0 pwl(
+ 0.0000n 0 1.9500n 0 2.0500n 1.8 11.9500n 1.8
+ 12.0500n 0 21.9500n 0 22.0500n 1.8 31.9500n 1.8
+ 32.0500n 0 41.9500n 0 42.0500n 1.8 51.9500n 1.8
+ 52.0500n 0 61.9500n 0 62.0500n 1.8 71.9500n 1.8
+ 72.0500n 0
+ )
vsw sw 0 pwl(
+ 0.0000n 0 3.4500n 0 3.5500n 3.3 4.2500n 3.3
+ 4.3500n 0 4.5500n 0 4.6500n 3.3 13.9500n 3.3
+ 14.0500n 0 23.4500n 0 23.5500n 3.3 24.2500n 3.3
+ 24.3500n 0 24.5500n 0 24.6500n 3.3 33.9500n 3.3
+ 34.0500n 0 43.4500n 0 43.5500n 3.3 53.9500n 3.3
+ 54.0500n 0 63.4500n 0 63.5500n 3.3 73.9500n 3.3
+ 74.0500n 0
+ )
vgh gh 0 pwl(
+ 0.0000n 3.3 3.0000n 3.3 3.3300n 0 12.2700n 0
+ 12.6000n 3.3 23.0000n 3.3 23.3300n 0 32.2700n 0
+ 32.6000n 3.3 43.0000n 3.3 43.3300n 0 52.2700n 0
+ 52.6000n 3.3 63.0000n 3.3 63.3300n 0 72.2700n 0
+ 72.6000n 3.3
+ )
vgl gl 0 pwl(
+ 0.0000n 3.3 2.5700n 3.3 2.9000n 0 12.9000n 0
+ 13.2300n 3.3 22.5700n 3.3 22.9000n 0 32.9000n 0
+ 33.2300n 3.3 42.5700n 3.3 42.9000n 0 52.9000n 0
+ 53.2300n 3.3 62.5700n 3.3 62.9000n 0 72.9000n 0
+ 73.2300n 3.3
+ )

* Coil current, positive into vcoil's + node
vcoil coil_feed coil_return 0
rcoil coil_feed 0 1
icoil coil_return coil_feed pwl(
+ 0.0000n -0.07 2.8000n -0.07 12.5000n 0.6 22.8000n -0.07
+ 32.5000n 0.6 42.8000n -0.07 52.5000n 0.6 62.8000n -0.07
+ 72.5000n 0.6
+ )

* Supply currents
vdrv drive 0 {vin}
idrv drive 0 pwl(0 0.1 18.99n 0.1 19n 0.004 61n 0.004 61.01n 0.1)
vdd logic 0 {vdd}
ilogic logic 0 0.002

.control
set num_threads=1
tran 10p 80n
.endc

.include ../../benches/measure.inc

.end
