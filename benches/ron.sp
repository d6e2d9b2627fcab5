Samdriv switch on-resistance

* vin comes from signoff, for each corner
.param iload=0.1

* supplies, vin and vdrv joined outside the macro
vvin vin 0 {vin}
vvdrv vdrv 0 {vin}
vpgnd pgnd 0 0
vvss vss 0 0

* gates as buffer_hs and buffer_ls drive them when on
vgh gh 0 0
vgl gl vdrv 0

* each switch on its own sw node, carrying the load current
xhs gh sw_hs vin switch_hs
xls gl sw_ls pgnd vss switch_ls
ihs sw_hs 0 {iload}
ils 0 sw_ls {iload}

.csparam ron_current={iload}

.control
set num_threads=1
echo "ron: operating point at $&ron_current A"
op

* Take the current from each switch's own source, not from the sink, so that
* a leak past the channel cannot pass for conduction.
let hs_current = -i(vvin)
let ls_current = i(vpgnd)
if abs(hs_current - ron_current) > 1e-3*ron_current or abs(ls_current - ron_current) > 1e-3*ron_current
  echo "Error: ron: switch current $&hs_current A and $&ls_current A, not $&ron_current A"
  quit 1
end

* Print both resistances
let hs_ohm = (v(vin) - v(sw_hs))/hs_current
let ls_ohm = (v(sw_ls) - v(pgnd))/ls_current
echo "hs_ohm = $&hs_ohm"
echo "ls_ohm = $&ls_ohm"
.endc
.end
