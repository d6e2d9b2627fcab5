# dead_time: an enable into a charged output held the high side on

The wake bench into an output charged to the duty bench's 50% level, with pwm rising at the clk edge that releases run (benches/wake_charged.sp), held the high side on from the first pulse to the end of the run at seven of its ten points: typical at 10% and 50% duty, slow_cold and slow_hot at 50%, fast_cold at 10%, and fast_hot at 10% and 50%. No later sw edge followed pwm, and the coil reached 1.65 A at fast_cold and 10%. The project's own wake bench starts into a discharged output with pwm low at the release, and the duty benches hold run high from an operating point, so none of them had enabled into a charged output.

The cause was the reset of the sw sense divider. MNswr shorted t_swx to vss whenever t_clear was high, and t_clear is also high with both channels off, when sw sits at the output's voltage and not at pgnd. The first request after run rises turned the high side on with no low-side phase before it, sw rose by only vin less the output's voltage, and t_swx stayed below the sense inverter's trip. The charge never ended, t_swdone never rose, the release never fired, and the low side's turn-on waited for hs_on to fall. The overflow detector on C_T, which "a hold that kept the high side on" added for the same state after an operating point, did not end it: at 10% duty the discharge in each off-time pulls C_T back long before its trip, and its weak inverter does not switch within a 10 ns half period at 50%.

The divider is now set wherever sw is known. MNswr takes its gate from ls_on, so it resets t_swx only while the low side is on, and MPswp presets t_swx to vdrv with both channels off. The sense then reads sw as high when run rises, the done latch is set, and the first pulse is released once its request goes off and the high side conducts, whatever the output's voltage. MPswg, a 0.42/4 um PMOS with its gate on gh, pulls t_swx up while the high side conducts, so a sense that misses sw's rise in any other way still trips and ends the hold. By its 5 to 14 uA it moves t_swx by under 15 mV in the wait for sw at slow_hot and 10% (an estimate from its current and the divider's capacitance, not a probed run). The new devices' drains put about 5 fF of wiring on t_swx, so CSW grew from 8.3 to 8.8 um to keep the divider's ratio, and the typical 10% duty error stayed at +0.30% (+0.31% before).
