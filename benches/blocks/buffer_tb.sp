Gate buffers into the switch arrays
.include build/xschem/buffer_hs.spice
.include build/xschem/buffer_ls.spice
.include build/xschem/switch_hs.spice
.include build/xschem/switch_ls.spice

* take the corner's supply from the run
.param vsupply={vin}

* model the dead_time output NOR: three 48 um PMOS in series, a 12 um NMOS
* and the drains of its two 2 um holds
.subckt driver a y vp vn
Xp1 p1 vn vp vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 mult=1
Xp2 p2 vn p1 vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 mult=1
Xp3 y a p2 vp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 nrd=0.00291667 nrs=0.00291667 sa=0 sb=0 sd=0 mult=1
Xn1 y a vn vn sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0116667 nrs=0.0116667 sa=0 sb=0 sd=0 mult=1
Xn2 y vn vn vn sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1
Xn3 y vn vn vn sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1
.ends

* give each buffer its own supply to read its charge
Vdrv vdrv 0 {vsupply}
Vbh vbh 0 {vsupply}
Vbl vbl 0 {vsupply}
Vbs vbs 0 {vsupply}
Vin vin 0 {vsupply}

* drive 50 MHz at 50% duty with 100 ps edges
Vsrc src 0 pulse(0 {vsupply} 1n 100p 100p 9.9n 20n)
Xdh src inh_drv vdrv 0 driver
Xdl src inl_drv vdrv 0 driver
Vih inh_drv inh 0
Vil inl_drv inl 0

* load the buffers with the real switches and the macro's wire, sw held at the rail
Xbh inh gh vbh 0 buffer_hs
Xbl inl gl vbl 0 buffer_ls
Xsh gh swh vin switch_hs
Xsl gl swl 0 0 switch_ls
Cwh gh 0 0.3p
Cwl gl 0 0.2p
Rsh swh vin 10
Rsl swl 0 10

* send a short on-request into a third buffer_ls, as at 90% duty at slow_hot
* The request is about 1.1 ns wide at the buffer input there; the source is
* shorter because the NOR's series pull-up stretches it.
Vshort srcs 0 pulse({vsupply} 0 41n 100p 100p 0.75n 20n)
Xds srcs ins vdrv 0 driver
Xbs ins gls vbs 0 buffer_ls
Xss gls sws 0 0 switch_ls
Cws gls 0 0.2p
Rss sws 0 10

.control
set num_threads=1
save v(vin) v(inh) v(inl) v(gh) v(gl) v(ins) v(gls) i(vbh) i(vbl) i(vih) i(vil)
echo "buffer_tb: transient, three periods"
tran 5p 64n

* derive thresholds from the supply
meas tran vsup find v(vin) at=1n
let half = vsup / 2
let vgh1 = vsup - 1
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* preset the figures so that a failed measurement reads -1
let hs_off_1v = -1
let hs_on_1v = -1
let ls_off_1v = -1
let ls_on_1v = -1
let t_short_in = -1
let t_short_gl = -1
let short_gl_peak = -1

* measure to the dead-time points, 1.0 V from each switch's source rail
meas tran hs_off_1v trig v(inh) val=half fall=3 targ v(gh) val=vgh1 rise=3
meas tran hs_on_1v trig v(inh) val=half rise=3 targ v(gh) val=vgh1 fall=3
meas tran ls_off_1v trig v(inl) val=half fall=3 targ v(gl) val=1.0 fall=3
meas tran ls_on_1v trig v(inl) val=half rise=3 targ v(gl) val=1.0 rise=3

* measure delays to 50% in the third period
meas tran t_hs_off trig v(inh) val=half fall=3 targ v(gh) val=half rise=3
meas tran t_hs_on trig v(inh) val=half rise=3 targ v(gh) val=half fall=3
meas tran t_ls_off trig v(inl) val=half fall=3 targ v(gl) val=half fall=3
meas tran t_ls_on trig v(inl) val=half rise=3 targ v(gl) val=half rise=3

* measure 10-90 slews
meas tran t_gh_rise trig v(gh) val=vlo rise=3 targ v(gh) val=vhi rise=3
meas tran t_gh_fall trig v(gh) val=vhi fall=3 targ v(gh) val=vlo fall=3
meas tran t_gl_rise trig v(gl) val=vlo rise=3 targ v(gl) val=vhi rise=3
meas tran t_gl_fall trig v(gl) val=vhi fall=3 targ v(gl) val=vlo fall=3

* measure the short request and how far gl gets
meas tran t_short_in trig v(ins) val=half rise=1 targ v(ins) val=half fall=1
meas tran t_short_gl trig v(gls) val=1.0 rise=1 targ v(gls) val=1.0 fall=1
meas tran short_gl_peak max v(gls) from=40n to=50n

* integrate supply charge over a period and input charge over an edge
meas tran qhs integ i(vbh) from=40.5n to=60.5n
meas tran qls integ i(vbl) from=40.5n to=60.5n
meas tran qin_hs integ i(vih) from=40.5n to=50.5n
meas tran qin_ls integ i(vil) from=40.5n to=50.5n

echo "buffer_tb: results (ns, V, pC, mA, fF)"
echo "turn-off and turn-on run from in at vdrv/2 to the gate 1.0 V from its source rail"
let hs_off_ns = hs_off_1v * 1e9
let hs_on_ns = hs_on_1v * 1e9
let ls_off_ns = ls_off_1v * 1e9
let ls_on_ns = ls_on_1v * 1e9
let off_skew_ns = (ls_off_1v - hs_off_1v) * 1e9
let rise_gap_ns = (hs_on_1v - ls_off_1v) * 1e9
let fall_gap_ns = (ls_on_1v - hs_off_1v) * 1e9
let hs_off_half_ns = t_hs_off * 1e9
let hs_on_half_ns = t_hs_on * 1e9
let ls_off_half_ns = t_ls_off * 1e9
let ls_on_half_ns = t_ls_on * 1e9
let gh_rise_ns = t_gh_rise * 1e9
let gh_fall_ns = t_gh_fall * 1e9
let gl_rise_ns = t_gl_rise * 1e9
let gl_fall_ns = t_gl_fall * 1e9
let short_in_ns = t_short_in * 1e9
let short_gl_ns = t_short_gl * 1e9
let q_hs_pc = -qhs * 1e12
let q_ls_pc = -qls * 1e12
let i_hs_ma = q_hs_pc * 50e6 * 1e-9
let i_ls_ma = q_ls_pc * 50e6 * 1e-9
let cin_hs_ff = abs(qin_hs) / vsup * 1e15
let cin_ls_ff = abs(qin_ls) / vsup * 1e15
print hs_off_ns hs_on_ns ls_off_ns ls_on_ns
print off_skew_ns rise_gap_ns fall_gap_ns
print hs_off_half_ns hs_on_half_ns ls_off_half_ns ls_on_half_ns
print gh_rise_ns gh_fall_ns gl_rise_ns gl_fall_ns
print short_in_ns short_gl_ns short_gl_peak
print q_hs_pc q_ls_pc i_hs_ma i_ls_ma cin_hs_ff cin_ls_ff
echo "buffer_tb: done"
.endc
.end
