* Samdriv macro

* The sequencer netlist comes from Yosys; the build writes it to
* build/synth/sequencer.spice, and each deck includes it.

.subckt samdriv pwm clk en sw vin pgnd vdrv vdd vss
xseq clk en run vdd vss sequencer
cw_run run vss 10f
xana pwm run en sw vin pgnd vdrv vdd vss samdriv_analog
.ends samdriv
