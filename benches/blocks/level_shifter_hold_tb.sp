Level shifter vdd-absent hold
.include build/xschem/level_shifter.spice

* take vdrv from the corner's vin
.param VDRV={vin}

* vdd rises and falls at 1 V/us with vdrv up, run and pwm low
Vdd vdd 0 PWL(0 0 0.2u 0 2.2u 2.0 3.2u 2.0 5.2u 0)
Vdrv vdrv 0 {VDRV}
Vpwm pwm 0 0
Vrun run 0 0
xdut pwm run hs_p hs_n ls_p ls_n vdd vdrv 0 level_shifter
Chp hs_p 0 50f
Chn hs_n 0 50f
Clp ls_p 0 50f
Cln ls_n 0 50f

.control
set num_threads=1
tran 1n 5.2u
let half = 0.5*v(vdrv)
let idrv = -i(vdrv)

* vdd where hold lets go (vdrv/2 and 0.3 V) and where it returns
meas tran vdd_release find v(vdd) when v(xdut.hold)=half fall=1
meas tran vdd_off find v(vdd) when v(xdut.hold)=0.3 fall=1
meas tran vdd_assert find v(vdd) when v(xdut.hold)=half rise=1

* vdrv current with vdd absent, at its peak, and with vdd up
meas tran idrv_absent avg idrv from=0.1u to=0.2u
meas tran idrv_peak max idrv from=0.3u to=5.2u
meas tran idrv_up avg idrv from=2.9u to=3.2u
.endc
.end
