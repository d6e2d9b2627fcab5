Dead-time generator edge bench

* The macro's own duty bench at 50%, so that dead_time sees the level
* shifter's rails, the bias cell's vbp and vbn, the buffers' inputs on
* hs_on and ls_on, and gl and sw from the real power stage with its coil.
.param clocks=13 duty=0.5

* The duty bench runs the transient in its own control block, so the
* vectors measured here are saved ahead of it, and nothing is run again.
.control
save v(xdut.hs_p) v(xdut.ls_p) v(xdut.hs_on) v(xdut.ls_on)
save v(xdut.xdead.h_reqb) v(xdut.xdead.t_holdb) v(xdut.xdead.l_reqb) v(xdut.xdead.l_reqbd)
.endc
.include benches/duty.inc

* blocks around the core, from their schematics
.include build/xschem/bias.spice
.include build/xschem/buffer_hs.spice
.include build/xschem/buffer_ls.spice
.include build/xschem/switch_hs.spice
.include build/xschem/switch_ls.spice

.csparam vdrv_half={vin/2}
.csparam gate_low={vin-1}
.csparam tstart={tstart}

.control
* Turn-off: the true rail falls, then the side's output falls
meas tran hs_p_fall when v(xdut.hs_p)=$&vdrv_half fall=1 td=$&tstart
meas tran hs_on_fall when v(xdut.hs_on)=$&vdrv_half fall=1 td=hs_p_fall
meas tran ls_p_fall when v(xdut.ls_p)=$&vdrv_half fall=1 td=$&tstart
meas tran ls_on_fall when v(xdut.ls_on)=$&vdrv_half fall=1 td=ls_p_fall

* Turn-off path alone: the later of the request going off and the hold's
* release on the high side, the lag inverters' output on the low side
meas tran h_reqb_rise when v(xdut.xdead.h_reqb)=$&vdrv_half rise=1 td=hs_p_fall
meas tran t_holdb_rise when v(xdut.xdead.t_holdb)=$&vdrv_half rise=1 td=hs_p_fall
meas tran l_reqb_rise when v(xdut.xdead.l_reqb)=$&vdrv_half rise=1 td=ls_p_fall
meas tran l_reqbd_rise when v(xdut.xdead.l_reqbd)=$&vdrv_half rise=1 td=ls_p_fall

* Turn-on: the other side's output falls, then this side's output rises
meas tran hs_on_rise when v(xdut.hs_on)=$&vdrv_half rise=1 td=ls_on_fall
meas tran ls_on_rise when v(xdut.ls_on)=$&vdrv_half rise=1 td=hs_on_fall

* Dead times at the switch gates through 1.0 V, for the buffers' share
meas tran gl_fall when v(xdut.gl)=1 fall=1 td=ls_on_fall
meas tran gh_fall when v(xdut.gh)=$&gate_low fall=1 td=gl_fall
meas tran gh_rise when v(xdut.gh)=$&gate_low rise=1 td=hs_on_fall
meas tran gl_rise when v(xdut.gl)=1 rise=1 td=gh_rise

let off_hs_ns = (hs_on_fall - hs_p_fall)*1e9
let off_ls_ns = (ls_on_fall - ls_p_fall)*1e9
let hs_path_start = (h_reqb_rise + t_holdb_rise + abs(h_reqb_rise - t_holdb_rise))/2
let path_hs_ns = (hs_on_fall - hs_path_start)*1e9
let path_ls_ns = (ls_on_fall - l_reqbd_rise)*1e9
let hold_ns = (t_holdb_rise - h_reqb_rise)*1e9
let lag_ns = (l_reqbd_rise - l_reqb_rise)*1e9
let on_hs_ns = (hs_on_rise - ls_on_fall)*1e9
let on_ls_ns = (ls_on_rise - hs_on_fall)*1e9
let gate_rise_ns = (gh_fall - gl_fall)*1e9
let gate_fall_ns = (gl_rise - gh_rise)*1e9
echo "off_hs_ns = $&off_hs_ns"
echo "off_ls_ns = $&off_ls_ns"
echo "path_hs_ns = $&path_hs_ns"
echo "path_ls_ns = $&path_ls_ns"
echo "hold_ns = $&hold_ns"
echo "lag_ns = $&lag_ns"
echo "on_hs_ns = $&on_hs_ns"
echo "on_ls_ns = $&on_ls_ns"
echo "gate_rise_ns = $&gate_rise_ns"
echo "gate_fall_ns = $&gate_fall_ns"
.endc
.end
