# Pulse-width correction in dead_time

At 10% duty the coil valley can be too weak to swing sw before the high side turns on, so the rising edge of sw comes late and the averaged output bows against duty.
dead_time measures the lateness of each rising edge on a MIM capacitor, C_T, and holds the high side's turn-off in the same cycle until a share k of that charge has been removed again.
The share is the ratio of two sets of unit mirrors, each matched within its own device type, so process, supply and temperature cancel to first order.

## Operation

Each period has four phases.

| Phase | Starts | Ends | C_T |
|---|---|---|---|
| restore | the hold is released, or both channels are off | ls_on falls | shorted to the comparator's output, so it settles at the comparator's trip, then lifted about 80 mV as the switch opens |
| charge | gl falls through about 0.9 V (t_glb) | sw rises through about 0.65 vin (t_swb falls) | charged by I_C, three units |
| discharge | the high-side request goes off (h_reqb rises) | the release | discharged by I_D, seven units, while any charge still runs |
| release | C_T is back at the trip and sw is high | the next clear | held by the release latch |

The hold closes as soon as gl is sensed low, before the request can go off, and keeps hs_on high once it is high.
It is released by t_relset when the comparator sees C_T back at its trip, but not before sw is high, and a latch (t_rel, t_relb) keeps it released until ls_on next rises.
The release therefore comes at the later of two times: the request going off plus k times the charge time, and sw passing its trip.
Each sw pulse is stretched by that amount plus a fixed part (the 80 mV step, the comparator and the hold gates).
Two lag inverters in the low side's turn-off path offset the fixed part, so the duty error stays centred.

When en falls, run falls and both requests go off, so both complement rails rise (t_live falls).
The clear, the release and the reset of the sw sense then follow through plain gates that need no bias, and the high side turns off within the turn-off path's delay even while the correction holds.

## Circuit

| Part | Devices | Notes |
|---|---|---|
| both-off detect | NAND of hs_n and ls_n (t_live, t_idle) | both complement rails are high only with both requests off |
| gl sense | inverter, 4 um P against 8 um N | trip near 0.9 V, where the low side stops conducting |
| sw sense | MIM divider of about 0.7 (CSW from sw, CSG to vss) into a plain inverter | reset to 0 V while cleared, so nothing sits at its trip with both channels off |
| done latch | NAND latch, set by sw high with gl low, reset by the clear | keeps the charge ended once sw falls again |
| local mirrors | one W4 L2 device at vbn (MBN, two units of the bias's diode) into a W4 L2 diode (MPD), copied (MBP) into a W2 L2 diode (MND) | the bias sees one device only |
| charge | three W4 L2 units at MPD's gate, switch MCS, steering MCD into the diode MNsink | the units' drains stay near C_T between charges |
| discharge | seven W2 L2 units at MND's gate, switch MDS, steering MDD into the diode MPdump | the units' drains stay near C_T between discharges |
| C_T | cap_mim_m3_1, 5 x 5 um | about 50 fF, plus the comparator's gate |
| clear switch | PMOS alone, 4 x 1 um, closed from the release to the end of the clear | its turn-off step makes every discharge cross the trip from above |
| comparator | unstarved inverter with a header | off with both channels off, when MNcmo holds its output and C_T low |
| overflow | inverter with a trip near 0.7 vdrv on C_T | releases the hold if sw never reaches its trip with the high side on |
| hold | NAND of t_glb, t_clearb, t_relb and t_relset into MO7h | MO7h cuts the pull-downs of hs_on at their source, MK1h and MK2h keep it high, MK3h keeps a low hs_on low |

Every unit, diode and sense device is its own instance, with its own mismatch draw.
The low side's output stack has MO7l with its gate at vdrv, so both turn-off stacks are alike.

## Sizing

| Item | Value | Reason |
|---|---|---|
| k | 3/7 | set by the steady averages of sw against duty (see the attempts for the nonlinearity) |
| I_C | 3 units | one unit is about 11 uA at slow_cold and 40 uA at fast_hot, twice the bias's unit, because the wiring of the drawn core about doubles the capacitance on C_T |
| I_D | 7 units | a steep ramp at the trip keeps the comparator's delay short |
| sw trip | about 0.65 vin | the slow_cold plateau near vin/2 must not end the charge, while a full swing passes it at once |

## Results

Schematic, duty deck run to 40 clocks, average of sw over the last five periods, deviation from the line through 10% and 90% in % of vin.

| Corner | 20% | 50% |
|---|---|---|
| slow_hot | -0.30% | -0.12% |
| typical | +0.49% | +0.43% |
| slow_cold | +0.68% | +0.59% |
| fast_cold | +0.28% | +0.36% |
| fast_hot | +0.35% | +0.49% |

The points at 11%, 12%, 13%, 15%, 30%, 70% and 80% of `make linearity` were not run on this design. An earlier step (attempt 3 for the nonlinearity) gave 30% and 70% within 0.6% at slow_hot and typical.

## Hazards

- A lone 1 ns pwm pulse is lost at typical, because the low side's lag delays the high side's turn-on until after its request has gone. The pulse bench gives 0 ns at typical and 1.99 ns at slow_hot.
- The sw sense divider is reset only while cleared. After a bench's operating point it can start at 0 V with sw high, and the first pulse is then released by the overflow detector.
