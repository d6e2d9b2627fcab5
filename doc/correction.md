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
| release | C_T is back at the trip, sw is high and the high side conducts | the next clear | held by the release latch |

The hold closes at the end of the clear, as ls_on falls, and t_holdb is low 0.06 to 0.13 ns before hs_on passes vdrv/2 (probed duty runs at fast_hot and slow_hot at 10% and fast_cold at 50%, before MO9h was added).
While it is closed, the pull-downs of hs_on are cut and the finished delay turns hs_on on through MO8h even if the request has already gone, so a request that ends before or while hs_on rises still gives a held pulse, not a runt.
It is released by t_relset when the comparator sees C_T back at its trip, but not before sw is high, and a latch (t_rel, t_relb) keeps it released until ls_on next rises.
t_relset must be back up before the clear ends, or the latch misses its reset. At 90% duty the clear lasts only about 1.1 ns at slow_hot.
The release therefore comes at the later of three times: the request going off plus k times the charge time, sw passing its trip, and gh falling through vdrv/2, so that the high side conducts. The last keeps a swing of sw from the coil's reversal, which at low duty can pass the sw trip before the high side turns on, from ending the pulse (see "dead_time: the output filter rings at low duty on the extracted core").
Each sw pulse is stretched by that amount plus a fixed part (the 80 mV step, the comparator and the hold gates).
Two lag inverters in the low side's turn-off path offset the fixed part, so the duty error stays centred.

When en falls, run falls and both requests go off, so both complement rails rise (t_live falls).
The clear and the release then follow through plain gates that need no bias, and MO9h pulls hs_on low directly, so the high side turns off within the turn-off path's delay even while the correction holds.
The same device keeps hs_on low while vdrv ramps with both channels off, before the hold's gates can drive its cut device.

The sw sense divider has no DC path, so it is set wherever sw is known.
MNswr resets it to 0 V while ls_on is high, with sw at pgnd.
With both channels off sw sits at the output's voltage, and MPswp presets the divider to vdrv instead, so the sense reads sw as high when run rises.
If pwm is high at the release, the done latch is then set, the charge does not run, and the first pulse is released once its request goes off and the high side conducts, whatever the output's voltage.
MPswg, a weak PMOS with its gate on gh, pulls the divider up while the high side conducts, so a sense that has missed sw's rise in any other way still trips and ends the charge and the hold.

## Circuit

| Part | Devices | Notes |
|---|---|---|
| both-off detect | NAND of hs_n and ls_n (t_live, t_idle) | both complement rails are high only with both requests off |
| gl sense | inverter, 4 um P against 8 um N | trip near 0.9 V, where the low side stops conducting |
| gh sense | inverter, 6 um P against 2 um N (t_ghon) | high once gh is below about vdrv/2, where the high side conducts |
| sw sense | MIM divider of about 0.7 (CSW from sw, CSG to vss) into a plain inverter | reset to 0 V by MNswr while ls_on is high, preset to vdrv by MPswp with both channels off, so nothing sits at its trip then, and pulled up by MPswg (0.42/4 um, 5 to 14 uA) while gh is low |
| done latch | NAND latch, set by sw high with gl low, reset by the clear | keeps the charge ended once sw falls again |
| local mirrors | one W4 L2 device at vbn (MBN, two units of the bias's diode) into a W4 L2 diode (MPD), copied (MBP) into a W2 L2 diode (MND) | the bias sees one device only |
| charge | three W4 L2 units at MPD's gate, switch MCS, steering MCD into the diode MNsink | the units' drains stay near C_T between charges |
| discharge | seven W2 L2 units at MND's gate, switch MDS, steering MDD into the diode MPdump | the units' drains stay near C_T between discharges |
| C_T | cap_mim_m3_1, 5 x 5 um | about 50 fF, plus the comparator's gate |
| clear switch | PMOS alone, 4 x 1 um, closed from the release to the end of the clear | its turn-off step makes every discharge cross the trip from above |
| comparator | unstarved inverter with a header | off with both channels off, when MNcmo holds its output and C_T low |
| overflow | inverter with a trip near 0.7 vdrv on C_T, 2 um P against a 0.42/4 um N | releases the hold when C_T stays above its trip, which a charge that sw's sense never ends reaches within a 90% on-time; at 10% and 50% duty the discharge pulls C_T back before it acts, and MPswg's restore of the sense ends such a hold |
| clear | NOR of ls_on and t_idle (t_clearb), 24 um pull-ups with the ls_on device next to the output, 12 um pull-down from ls_on | t_clearb rises 0.15 to 0.28 ns after ls_on falls and closes the hold |
| hold | NAND of t_clearb, t_relb and t_relset into MO7h | MO7h cuts the pull-downs of hs_on at their source, MO8h (8 um, beside MO1h) turns hs_on on without the request, MK1h and MK2h keep it high, MK3h keeps a low hs_on low, MO9h (gate t_idle) pulls hs_on low past the cut with both channels off |
| release | t_relset, a NAND of t_cmp, h_reqb, t_swdone and t_ghon with an overflow pull-down | MPrlsc and MPrlsd are 8 um, so that t_relset rises within a 90% clear |

Every unit, diode and sense device is its own instance, with its own mismatch draw.
The low side's output stack has MO7l with its gate at vdrv, so both turn-off stacks are alike.

## Sizing

| Item | Value | Reason |
|---|---|---|
| k | 3/7 | set by the steady averages of sw against duty (see the attempts for the nonlinearity) |
| I_C | 3 units | one unit is about 11 uA at slow_cold and 40 uA at fast_hot, twice the bias's unit, because the wiring of the drawn core about doubles the capacitance on C_T |
| I_D | 7 units | a steep ramp at the trip keeps the comparator's delay short |
| lag | MNlx1 0.8 um, MPlx2 18 um | centres the duty error against the hold's fixed part on the extracted core; MPlx2 keeps the turn-off path after the lag within 0.15 ns at typical |
| output pull-downs | MO3 48 um over MO7 56 um, MO9h 8 um | hs_on and ls_on carry about 100 fF of drawn wiring besides buffer_hs's and buffer_ls's inputs |
| sw trip | about 0.65 vin | the slow_cold plateau near vin/2 must not end the charge, while a full swing passes it at once |

## Results

Duty bench on the extracted core with the gh sense, from one run of `signoff run signoff/samdriv.toml` (level_shifter and dead_time from their extracted layouts, capacitance only, the other blocks from their schematics; no mismatch). Delays and dead times are in ns, the valley in mA, the coil peak in A.

| Corner | Duty | Duty error | Delay rise | Delay fall | Dead time rise | Dead time fall | Crossings | Valley | Peak |
|---|---|---|---|---|---|---|---|---|---|
| typical | 10% | +0.30% | 2.61 | 2.67 | 0.63 | 0.42 | 2 | -48 | 0.33 |
| typical | 50% | +0.54% | 2.29 | 2.39 | 0.56 | 0.76 | 2 | -404 | 0.65 |
| typical | 90% | +0.63% | 2.38 | 2.51 | 0.35 | 0.77 | 2 | -121 | 0.27 |
| slow_cold | 10% | +0.92% | 3.36 | 3.11 | 0.72 | 0.43 | 4 | -42 | 0.32 |
| slow_cold | 50% | +1.20% | 2.56 | 2.80 | 0.67 | 0.86 | 2 | -364 | 0.61 |
| slow_cold | 90% | +1.55% | 2.60 | 2.91 | 0.43 | 0.87 | 2 | -87 | 0.24 |
| slow_hot | 10% | +3.72% | 3.39 | 4.13 | 0.80 | 0.59 | 2 | -61 | 0.37 |
| slow_hot | 50% | -0.69% | 3.12 | 2.99 | 0.77 | 1.06 | 2 | -346 | 0.59 |
| slow_hot | 90% | -0.46% | 3.48 | 3.39 | 0.40 | 1.03 | 2 | -135 | 0.25 |
| fast_cold | 10% | -0.23% | 1.98 | 1.94 | 0.47 | 0.54 | 2 | -64 | 0.34 |
| fast_cold | 50% | +0.86% | 1.75 | 1.92 | 0.42 | 0.55 | 2 | -451 | 0.71 |
| fast_cold | 90% | +0.68% | 1.84 | 1.98 | 0.42 | 0.58 | 2 | -130 | 0.28 |
| fast_hot | 10% | +0.09% | 2.50 | 2.52 | 0.55 | 0.41 | 2 | -58 | 0.35 |
| fast_hot | 50% | -0.87% | 2.21 | 2.03 | 0.49 | 0.69 | 2 | -439 | 0.70 |
| fast_hot | 90% | -0.97% | 2.28 | 2.09 | 0.30 | 0.72 | 2 | -174 | 0.30 |

The duty error is within -0.97% to +1.55% at fourteen of fifteen points and +3.72% at slow_hot and 10%, where it misses the 3% limit.
sw crosses vin/2 four times in a period at slow_cold and 10%, and twice everywhere else.
Both misses are in signoff/pending, with the attempts on them.
The drive current at typical and 50% is 6.33 mA.

On the schematic with the same sizes, before gh was sensed, slow_hot and 10% gave -1.04% with two crossings (`signoff sim signoff/samdriv.toml duty --corner slow_hot --at duty=0.1 --samples 0 --schematic`).
The wiring of the drawn core lengthens the release chain and the turn-off of hs_on, so every sw pulse at low duty comes out longer.

The averaged output against duty is recorded in "Averaged output against duty", sections "Results with the pulse-width correction" (schematic), "Results on the extracted core, before the gh sense" and "Results on the extracted core of the final design", which is the design before the sw sense's preset and restore; `make linearity` has not been rerun since.
On that design its endpoint figure is 1.22 to 1.97% at four corners and 4.09% at slow_hot, where the averaged sw is flat from 10% to 13% duty, because the sw pulse there is set by the high side's turn-on and the release and not by pwm (see Hazards).

## Hazards

- At low duty the high side's request can go off before the charge starts, so the release waits for sw and, since dead_time senses gh, for the high side to conduct, and every pulse comes out the same width, whatever the pwm width. On the schematic this happened at slow_hot and 10% to 12% duty, with pulses of about 2.4 ns. On the extracted core, before the gh sense, the averaged output was flat from 10% to 12% at typical, slow_cold and fast_hot and from 10% to 15% at slow_hot, and on the final design it is flat from 10% to 13% at slow_hot (see "Averaged output against duty"). The lag of the low side's turn-off delays sw's rise and widens that range. The sw pulse there also depends on the speed of the release path. In a trial on the schematic of an earlier state, a 4 um pull-up on t_swdone (against 1 um) took the duty error at slow_hot and 10% from +2.08% to -0.41%, because the shorter pulse weakened the valley from -46 to -29 mA and the node no longer swung before the high side turned on.
- A lone 1 ns pwm pulse is held to 1.37 ns at sw at fast_cold, 1.75 ns at typical, 1.76 ns at fast_hot, 1.81 ns at slow_cold and 2.33 ns at slow_hot (pulse bench on the extracted core, the signoff run above).
- The sw sense divider holds no DC level of its own, and every hold ends on its trip. Before it was preset with both channels off, an enable with pwm high into a charged output missed the trip and held the high side on to the end of the run (doc/failures/dead_time-sense-reset-idle.md). An operating point can still leave it at 0 V with sw high and the hold closed; benches/sense_start.sp starts the duty bench so, and at the five corners and 10%, 50% and 90% duty its edges at clocks 11 and 12 follow pwm with delays of at most 4.12 ns and two crossings a period, within 0.16% of duty error of the duty bench's own figures (runs by hand, extracted core; the largest differences are at 10%, where this bench starts in an on-time rather than an off-time). A missed trip also follows when the low side saturates under a reverse coil current of about 1 A or more, because the divider's reset then ends with sw near 2.5 V and not at pgnd: in enables into an output at vin at 10% and 50% duty (runs by hand), a pulse was held until MPswg tripped the sense, the high side's longest on-time reaching 29.7 ns (fast_hot, 10%), 32.1 ns (fast_hot, 50%) and 38.4 ns (typical, 50%).
