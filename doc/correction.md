# Pulse-width correction in dead_time

At 10% duty the coil valley can be too weak to swing sw before the high side turns on, so the rising edge of sw comes late and the averaged output bows against duty.
dead_time measures the lateness of each rising edge on a MIM capacitor, C_T, and holds the high side's turn-off in the same cycle until a share k of that charge has been removed again.
The share is the ratio of two sets of unit mirrors, each matched to its own diode in the bias, so process, supply and temperature cancel to first order.

## Operation

Each period has four phases.

| Phase | Starts | Ends | C_T |
|---|---|---|---|
| clear | ls_on rises, or both channels are off | ls_on falls | shorted to the comparator's output, so it settles at the comparator's trip |
| charge | gl falls through about 0.9 V (t_glb) | sw rises through about 0.65 vin (t_swb falls) | charged by I_C, two vbp units |
| wait | the charge ends | the high-side request goes off (h_reqb rises) | held |
| discharge | sw is high and the request is off | the comparator sees C_T back at its trip | discharged by I_D, seven vbn units |

The hold is asserted as soon as gl is low, before the request can go off, and it keeps hs_on high once it is high.
It is released by the comparator through t_relset, and a latch keeps it released until the next clear.
The sw pulse is therefore stretched by k times the charge time, plus a fixed part made of the discharge of the clear step, the comparator's delay and the hold gates.
The low side's turn-off path carries two lag inverters, which offset that fixed part, so the duty error stays centred.

If the request goes off before sw has reached the sense trip (slow corners at 10%), the discharge waits for sw, so the charge always ends on the sw sense alone.

## Circuit

| Part | Devices | Notes |
|---|---|---|
| both-off detect | NAND of hs_n and ls_n (t_live, t_idle) | both complement rails are high only with both requests off, so the clear and the release need no bias |
| gl sense | inverter, 4 um P against 8 um N | trip near 0.9 V, where the low side stops conducting |
| sw sense | MIM divider of about 0.7 (CSW from sw, CSG to vss) into a plain inverter | reset to 0 V while cleared, so nothing sits at its trip with both channels off |
| done latch | NAND latch, set by sw high with gl low, reset by the clear | keeps the charge ended once sw falls again |
| charge | 2 units W4 L2 at vbp, switch MCS, steering MCD | steering keeps the source node near vss between charges |
| discharge | 7 units W2 L2 at vbn, switch MDS, steering MDD | steering keeps the source node near vdrv between discharges |
| C_T | cap_mim_m3_1, 5 x 5 um | about 50 fF, plus the comparator's gate |
| clear switch | PMOS alone, 4 x 1 um | its turn-off lifts C_T by about 80 mV, so the discharge always crosses the trip from above |
| comparator | unstarved inverter with a header, off with both channels off | MNcmo holds its output and C_T low while both channels are off |
| overflow | inverter with a high trip on C_T | releases the hold if sw never reaches its trip with the high side on |
| hold | NAND of t_glb, t_clearb, t_relb and t_relset into MO7h | MO7h cuts the pull-downs of hs_on, MK1h and MK2h keep it high, MK3h keeps a low hs_on low |

Every unit mirror and sense device is its own instance, with its own mismatch draw.
The low side's output gate has MO7l with its gate at vdrv, so both turn-off stacks are alike.

## Sizing

| Item | Value | Reason |
|---|---|---|
| k | 2/7 | chosen from the steady averages at slow_hot (see the attempts for the nonlinearity) |
| I_C | 2 units | one unit is 5.6 uA at slow_cold and 20 uA at fast_hot, so the swing on C_T stays under 0.6 V |
| I_D | 7 units | a steep ramp at the trip keeps the comparator's delay short |
| sw trip | about 0.65 vin | the slow_cold plateau near vin/2 must not stop the charge, while a full swing passes it at once |

## Turn-off with the macro disabled

When en falls, run falls and both requests go off, so both complement rails rise.
t_idle then clears C_T, forces the release and resets the sense divider through plain gates, and the high side turns off within the turn-off path's delay even while the correction holds charge.
The disable bench (benches/disable.sp) checks this at 10% duty with en falling at 0.1, 0.5 and 0.9 of the hold after the request goes off.

## Hazards

- A lone 1 ns pwm pulse may drop its request before gl falls. The hold then keeps a low hs_on low (MK3h) until ls_on rises and clears it.
- The divider is reset only while cleared. After the operating point of a bench it can start at 0 V with sw high, so the first pulse is released by the overflow detector.
- At 90% the clear lasts only for the shortest low-side request, so the discharge is stopped by the release latch and C_T needs only a small step to return to the trip.
