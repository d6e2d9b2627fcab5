* Samdriv analog core

* Nets between leaves carry estimated wire loads (plain capacitors, not kit
* devices) so that the schematic sees its routing; a drawn core replaces the
* ones inside it with extracted parasitics.

.subckt samdriv_analog pwm run en sw vin pgnd vdrv vdd vss

* level shifter, two channels
xshift pwm run hs_p hs_n ls_p ls_n vdd vdrv vss level_shifter
cw_hs_p hs_p vss 10f
cw_hs_n hs_n vss 10f
cw_ls_p ls_p vss 10f
cw_ls_n ls_n vss 10f

* bias
xbias en vbp vbn vdd vdrv vss bias
cw_vbp vbp vss 20f
cw_vbn vbn vss 20f

* dead time
xdead hs_p hs_n ls_p ls_n vbp vbn hs_on ls_on sw gl gh vdrv vss dead_time
cw_hs_on hs_on vss 15f
cw_ls_on ls_on vss 15f

* sense lines from the switch arrays back to dead_time, about 300 um each
cw_sw_sense sw vss 30f
cw_gl_sense gl vss 30f
cw_gh_sense gh vss 30f

* gate buffers
xbufh hs_on gh vdrv vss buffer_hs
xbufl ls_on gl vdrv vss buffer_ls

* Gate buses run along the arrays in wide metal; 0.3 pF and 0.2 pF are about
* 1 mm of 10 um metal 3 and 4 over the substrate.
cw_gh gh vss 0.3p
cw_gl gl vss 0.2p

* switches
xswh gh sw vin switch_hs
xswl gl sw pgnd vss switch_ls

* Wiring on sw between the arrays and the coil pad, about 1 pF by budget
cw_sw sw vss 1p

.ends samdriv_analog
