* efficiency.inc test: load current of the wrong sign, so no output power
.param tstart=20n tstop=60n vin=3.3 vdd=1.8 iload=-0.1 coil_rs=0.2
.include efficiency_waves.inc
vron_hs ron_hs 0 0.5
vron_ls ron_ls 0 1.25

.control
set num_threads=1
tran 10p 80n
.endc

.include ../../benches/efficiency.inc
.end
