# Generated schematics swapped drain and source of every PMOS

The drawing helper of the generated schematics placed the drain label on the upper pin of every device.
The kit's pfet symbol has its source on top, so each PMOS of dead_time and of the first generated buffers was netlisted with drain and source swapped.
A MOSFET conducts both ways, so no simulation showed it, but the drain and source junction areas differ on a device with an even number of fingers, and the netlist read wrongly.
The helper now labels the upper pin with the source on a pfet and with the drain on an nfet.
