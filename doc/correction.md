# Pulse-width correction in dead_time

At 10% duty the coil valley is too weak to swing sw before the high side turns on, so the rising edge is hard-switched and each sw pulse comes out about 0.79 ns late against 50% at slow_hot.
No fixed rising delay removes this at every corner (see the design review, C1).
dead_time therefore measures the lateness of each rising edge and stretches the same sw pulse by a fixed share of it.
The share is set by a ratio of matched currents into one capacitor, so process, supply and temperature cancel and only mismatch remains.

## Operation

The timer is a cap_mim_m3_1 capacitor, C_T, with three phases in each period.

| Phase | Starts | Ends | Current into C_T |
|---|---|---|---|
| clear | the low side's request is on (ls_on high) or both channels are off (run low) | ls_on falls | none, C_T is held at the reference |
| charge | gl falls through a low trip of its sense inverter | sw rises through about 0.7 to 0.8 vin | I_C from a vbp mirror |
| discharge | the high-side request goes off and the charge has ended | C_T is back at the reference | I_D = I_C / k from a matched vbn mirror |

The high side's turn-off is held from the request going off until the discharge ends, so the sw pulse is stretched by k times the charge time.
The charge time is the rising lateness plus a base that is present at every duty (the node's swing and the difference of the two sense delays, about 0.2 to 0.4 ns).
The stretch of the base, k times the base, is a fixed duty offset that takes the place of the first circuit's 0.2 ns low-side lead, so the high side's two lag inverters are removed and the hold sits where they were.

The reference is the trip point of the comparator itself.
During clear, the comparator inverter's input and output are shorted, so C_T settles to its own trip voltage (about vdrv/2), and the discharge ends when C_T crosses that voltage again.
The comparator's threshold and the clear switch's charge injection are the same at every duty, so they add to the fixed offset only.
The comparator must have a delay that is small and nearly the same at every corner (at most 0.37 ns at slow_hot and 90%, with a spread of at most 0.1 ns), so it is either starved by about ten bias units or an unstarved gain stage that is switched off with the macro.
It draws nothing in power-down.

## Sizing by budget

| Item | Value | Reason |
|---|---|---|
| k | from `make linearity`, with both the 10% and the 90% ends corrected | the charge time at 10% less that at 50% is about 0.51 ns at slow_hot, so the 0.19 to 0.65 ns rule puts k between 0.37 and 1.26, and the charge time at 90% is also 0.16 to 0.45 ns longer than at 50%, which moves the endpoint line |
| I_C | 2 to 4 bias units | one unit is 5.6 uA at slow_cold and 20 uA at fast_hot, so the swing on C_T moves with the corner while the share does not |
| C_T | about 100 fF | the longest real charge (0.82 ns) at 40 uA lifts C_T by 0.33 V, well inside the mirrors' headroom around vdrv/2 |
| slope at the trip | I_D / C_T, about 0.8 V/ns at k = 0.5 | the comparator's delay at this slope is part of the fixed offset, and a steeper slope keeps its spread over corners small |
| sw sense | g5v0d10v5 inverter on vdrv, trip as high as the devices allow (about 0.7 vin) | a half swing (the slow_cold plateau near vin/2) must not stop the timer, while a full swing passes the trip at once |
| gl sense | g5v0d10v5 inverter with a low trip | the charge starts as the low side stops conducting |

## Turn-off never waits for the bias

Both complement rails (hs_n, ls_n) are high only while both requests are off, that is while run is low or vdd is absent.
On a pwm edge, the rail that rises is the latch's slow pull-up edge and the one that falls is the fast pull-down, so there is no moment in normal operation at which both complement rails are high.
A plain NAND of hs_n and ls_n therefore releases the hold and clears C_T through gates that need no bias, so that when en falls while the correction holds charge, the high side turns off within the turn-off path's delay.
C_T is cleared while both channels are off, so the first pulse after release is not held longer.
The sw sense inverter is switched off with the macro too, because with both switches off sw follows the output and can rest at the inverter's trip.

## Ports

dead_time gains two inputs, sw and gl, each sensed through one g5v0d10v5 inverter.
sw swings from about -1.8 V to vin + 1.6 V, inside the 5.5 V gate rating of the g5v0d10v5 devices.

## Hazards

- At slow_hot and 10% the high-side request goes off (2.61 ns after pwm rises) before sw reaches 0.8 vin (2.76 ns). The charge therefore ends on the sw sense alone, and the request going off only allows the discharge to start.
- A lone 1 ns pwm pulse drops its request before gl falls, so it gets no stretch, and any charge is removed by the next clear.
- At 90% gl stays above 0.75 vin for only 0.03 to 1.07 ns over the corners, which is why the clear is taken from ls_on and not from gl. C_T must settle within the shortest low-side request.
