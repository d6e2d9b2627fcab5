# dead_time: an sw sense that never answered

The first sw sense of the pulse-width correction was a ratioed g5v0d10v5 inverter on sw, a 20/0.5 um PMOS against a 0.42/4 um NMOS, which puts its trip near 0.7 vin. At slow_hot and 10% duty (duty bench, schematic) its output never fell while sw sat near vin. The long NMOS carried only a few microamperes, and the drain and gate-drain charge of the wide PMOS, kicked up by sw itself, held the output above vdrv. The done latch was never set, the charge ran on until the clear, and the hold never started.

sw is now sensed through a MIM divider of about 0.7 (CSW from sw, CSG to vss) into a plain inverter, and the divider is reset to 0 V while C_T is cleared, that is while the low side is on and sw is low. A full swing drives the inverter well past its trip, so its output falls in tens of picoseconds. A first divider of about 0.6 into an inverter with a trip near 0.53 vdrv stopped the charge only 0.3 ns after sw passed 0.75 vin at slow_hot, so the inverter was weakened to 1 um against 1 um and the divider raised, which puts the trip near 0.65 vin.
