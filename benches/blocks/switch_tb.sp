Switch arrays on-resistance and capacitance
.include build/xschem/switch_hs.spice
.include build/xschem/switch_ls.spice

* take the corner's supply from the run
.param vsupply={vin}

* drive both gates fully on
Vin vin 0 {vsupply}
Vgh gh 0 0
Vgl gl 0 {vsupply}

* place each switch on its own sw node
Xhs gh swh vin switch_hs
Xls gl swl 0 0 switch_ls

* force 100 mA through each switch
Ihs swh 0 100m
Ils 0 swl 100m

* sweep copies of the gates with sw at the source rail
Xhq ghq vin vin switch_hs
Xlq glq 0 0 0 switch_ls
Vghq ghq 0 pwl(0 {vsupply} 1n {vsupply} 3n 0)
Vglq glq 0 pwl(0 0 1n 0 3n {vsupply})

* hold copies off for the sw capacitance
Xhc vin swc vin switch_hs
Xlc 0 swc 0 0 switch_ls
Vswc swc 0 dc {vsupply/2} ac 1

* put full vin across two more copies for leakage
Vlkh vlkh 0 {vsupply}
Vlkl vlkl 0 {vsupply}
Xhz vlkh 0 vlkh switch_hs
Xlz 0 vlkl 0 0 switch_ls

.control
set num_threads=1
echo "switch_tb: on-resistance at 100 mA and off leakage"
op
let ron_hs = (v(vin) - v(swh)) / 0.1
let ron_ls = v(swl) / 0.1
print ron_hs ron_ls
let leak_hs_ua = -i(vlkh) * 1e6
let leak_ls_ua = -i(vlkl) * 1e6
print leak_hs_ua leak_ls_ua

echo "switch_tb: sw capacitance, both switches off, sw at vin/2"
ac lin 1 1meg 1meg
let csw_pf = -imag(i(vswc)) / (2 * pi * 1e6) * 1e12
print csw_pf

echo "switch_tb: gate charge for a full swing with sw at its source rail"
tran 10p 4n
meas tran qg_hs integ i(vghq) from=0.5n to=4n
meas tran qg_ls integ i(vglq) from=0.5n to=4n
let qg_hs_pc = qg_hs * 1e12
let qg_ls_pc = -qg_ls * 1e12
let cg_hs_pf = qg_hs_pc / v(vin)[0]
let cg_ls_pf = qg_ls_pc / v(vin)[0]
print qg_hs_pc qg_ls_pc cg_hs_pf cg_ls_pf
echo "switch_tb: done"
.endc
.end
