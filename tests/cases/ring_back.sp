* measure.inc test: ring_back
* 10% duty, a ring-back dip after the sw rise, before the pwm fall's own edge
* Written by tests/cases/make_cases.tcl

.param tstart=20n tstop=60n period=20n vin=3.3 vdd=1.8

* Node voltages
vpwm pwm 0 pwl(
+ 0.0000n 0 1.9500n 0 2.0500n 1.8 3.9500n 1.8
+ 4.0500n 0 21.9500n 0 22.0500n 1.8 23.9500n 1.8
+ 24.0500n 0 41.9500n 0 42.0500n 1.8 43.9500n 1.8
+ 44.0500n 0 61.9500n 0 62.0500n 1.8 63.9500n 1.8
+ 64.0500n 0
+ )
vsw sw 0 pwl(
+ 0.0000n 0 4.2500n 0 4.3500n 3.3 4.4300n 3.3
+ 4.5300n 0 4.7000n 0 4.8000n 3.3 6.0500n 3.3
+ 6.1500n 0 24.2500n 0 24.3500n 3.3 24.4300n 3.3
+ 24.5300n 0 24.7000n 0 24.8000n 3.3 26.0500n 3.3
+ 26.1500n 0 44.2500n 0 44.3500n 3.3 44.4300n 3.3
+ 44.5300n 0 44.7000n 0 44.8000n 3.3 46.0500n 3.3
+ 46.1500n 0 64.2500n 0 64.3500n 3.3 64.4300n 3.3
+ 64.5300n 0 64.7000n 0 64.8000n 3.3 66.0500n 3.3
+ 66.1500n 0
+ )
vgh gh 0 pwl(
+ 0.0000n 3.3 4.1000n 3.3 4.4300n 0 5.4700n 0
+ 5.8000n 3.3 24.1000n 3.3 24.4300n 0 25.4700n 0
+ 25.8000n 3.3 44.1000n 3.3 44.4300n 0 45.4700n 0
+ 45.8000n 3.3 64.1000n 3.3 64.4300n 0 65.4700n 0
+ 65.8000n 3.3
+ )
vgl gl 0 pwl(
+ 0.0000n 3.3 3.6700n 3.3 4.0000n 0 6.3000n 0
+ 6.6300n 3.3 23.6700n 3.3 24.0000n 0 26.3000n 0
+ 26.6300n 3.3 43.6700n 3.3 44.0000n 0 46.3000n 0
+ 46.6300n 3.3 63.6700n 3.3 64.0000n 0 66.3000n 0
+ 66.6300n 3.3
+ )

* Coil current, positive into vcoil's + node
vcoil coil_feed coil_return 0
rcoil coil_feed 0 1
icoil coil_return coil_feed pwl(
+ 0.0000n -0.03 3.9000n -0.03 5.7000n 0.25 23.9000n -0.03
+ 25.7000n 0.25 43.9000n -0.03 45.7000n 0.25 63.9000n -0.03
+ 65.7000n 0.25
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
