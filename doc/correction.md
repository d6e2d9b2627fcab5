# Pulse-width correction in dead_time

At 10% duty the coil valley is too weak to swing sw before the high side turns on, so the rising edge is hard-switched and each sw pulse comes out about 0.79 ns late against 50% at slow_hot.
No fixed rising delay removes this at every corner (see the design review, C1).
dead_time therefore measures the lateness of each rising edge and stretches the same sw pulse by a fixed share of it.
The share is set by a ratio of matched currents into one capacitor, so process, supply and temperature cancel and only mismatch remains.

## Operation

The timer is a cap_mim_m3_1 capacitor, C_T, with three phases in each period.

| Phase | Starts | Ends | Current into C_T |
|---|---|---|---|
| clear | the low side is on (gl sensed high) or both channels are off (run low) | the low side's turn-off | none, C_T is held at the reference |
| charge | gl falls through the sense inverter's trip | sw rises through about 0.7 to 0.8 vin, or the high-side request goes off | I_C from a vbp mirror |
| discharge | the high-side request goes off and the charge has ended | C_T is back at the reference | I_D = I_C / k from a matched vbn mirror |

The high side's turn-off is held from the request going off until the discharge ends, so the sw pulse is stretched by k times the charge time.
The charge time is the rising lateness plus a base that is present at every duty (the node's swing and the difference of the two sense delays, about 0.2 to 0.4 ns).
The stretch of the base, k times the base, is a fixed duty offset that takes the place of the first circuit's 0.2 ns low-side lead, so the high side's two lag inverters are removed and the hold sits where they were.

The reference is the trip point of the comparator itself.
During clear, the comparator inverter's input and output are shorted, so C_T settles to its own trip voltage (about vdrv/2), and the discharge ends when C_T crosses that voltage again.
The comparator's threshold and the clear switch's charge injection are the same at every duty, so they add to the fixed offset only.
The comparator inverter is current-starved from vbp and vbn, so it draws nothing in power-down.

## Sizing by budget

| Item | Value | Reason |
|---|---|---|
| k | about 0.5, from `make linearity` | at slow_hot the 10% stretch must exceed the 50% one by 0.19 to 0.65 ns, and the lateness difference is 0.79 ns, so k lies between 0.24 and 0.82 |
| I_C | 2 to 4 bias units (20 to 40 uA) | sets the swing on C_T |
| C_T | about 100 fF | 40 uA for 3 ns, the longest charge (a 1 ns pwm pulse at slow_cold), swings C_T 1.2 V, inside the mirrors' headroom around vdrv/2 |
| slope at the trip | I_D / C_T, about 0.8 V/ns at k = 0.5 | the comparator's delay at this slope is part of the fixed offset, and a steeper slope keeps its spread over corners small |
| sw sense | g5v0d10v5 inverter on vdrv, trip as high as the devices allow (about 0.7 vin) | a half swing (the slow_cold plateau near vin/2) must not stop the timer, while a full swing passes the trip at once |
| gl sense | g5v0d10v5 inverter of the same size as the sw sense | the two sense delays cancel in the charge time |

## Turn-off never waits for the bias

Both complement rails (hs_n, ls_n) are high only while both requests are off, that is while run is low or vdd is absent.
On a pwm edge, the rail that rises is the latch's slow pull-up edge and the one that falls is the fast pull-down, so there is no moment in normal operation at which both complement rails are high.
A plain NAND of hs_n and ls_n therefore releases the hold and clears C_T through gates that need no bias, so that when en falls while the correction holds charge, the high side turns off within the turn-off path's delay.
The charge path also needs the high-side request to be on, so C_T does not charge while the macro is disabled and the first pulse after release is not held longer.

## Ports

dead_time gains two inputs, sw and gl, each sensed through one g5v0d10v5 inverter.
sw swings from about -1.8 V to vin + 1.6 V, inside the 5.5 V gate rating of the g5v0d10v5 devices.

## Hazards

- At 10% duty at slow_hot, the charge (until sw rises, about 2.7 ns after pwm rises) and the high-side request going off (about 2.9 ns after pwm rises) are close. The discharge waits for both.
- A pwm pulse too short to turn the high side on ends the charge with the request, and the clear at the next low-side on-time removes the charge.
- At 90% the low side is on for about 1.5 ns, and the clear must settle C_T in that time.
