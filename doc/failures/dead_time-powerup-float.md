# dead_time: gh pulled low during the supply ramp

The powerup bench (schematic) at fast_hot with both latches started on (state 3) gave a coil current of 27 mA, against 10 mA, while every other state and corner stayed under 1.3 mA. While vdrv ramped through about 0.9 V, hs_on floated at about 58% of vdrv, and as the gates woke up buffer_hs pulled gh to 0 V for about 9 ns, with vin already at 0.94 V. The hold's cut device (MO7h) had not yet been driven on, so hs_on had no pull-down but the interlock device and the weak keeper. The dead-time generator of the first circuit, without the cut, left hs_on at 48% of vdrv and gave 0.64 mA. A wider MK3h, a wider MPhldb and MO8h tied off each left the figure at 26 to 28 mA, while MO7h tied on gave 0.84 mA.

MO9h (2 um, gate t_idle) now pulls hs_on to vss directly whenever both channels are off, past the cut. With it the powerup bench at fast_hot gives 0.33 to 0.80 mA over the four states, and 0.39 to 0.96 mA at typical. In operation t_idle stays low, so MO9h only adds its drain to hs_on, and when en falls it pulls hs_on low alongside the released hold.

On the extracted core the same case came back, at 40.0 mA (fast_hot, state 3). The drawn hs_on sat at about half of vdrv until vdrv passed 0.97 V, and t_idle, two weak gates behind the complement rails, reached only 0.55 V by then, so the 2 um MO9h could not hold hs_on down when buffer_hs began to work. MO9h is now 8 um. In a copy of the extracted netlist 8 um gave 1.35 mA and 16 um 1.41 mA, and the powerup bench on the extracted core gives 0.48 to 1.78 mA at typical, fast_cold and fast_hot over the four states.
