# Crossings of the ranges

The five corners of the sign-off move process, supplies and temperature together. Some combinations that the ranges allow are held by no corner, so each block's shortest bench is also run once at the crossings below, outside CI.

| Crossing | Process | vdd | vin and vdrv | Temperature | Resistors and capacitors | Why |
|---|---|---|---|---|---|---|
| ss_cold_lowvdd_highvin | ss | 1.62 V | 3.6 V | -40 C | high | the level shifter's worst case: weak cascodes against strong latch PMOS |
| ss_cold_highvdd_lowvin | ss | 1.98 V | 3.0 V | -40 C | high | strong input stage, weak drive |
| ff_hot_lowvdd_lowvin | ff | 1.62 V | 3.0 V | 105 C | low | fast devices at the lowest supplies |
| ss_rc_low | ss | 1.62 V | 3.0 V | 105 C | low | the dead time's R C short against slow gates |
| ff_rc_high | ff | 1.98 V | 3.6 V | -40 C | high | the dead time's R C long against fast gates |

## Running them

```
make crossings
```

This runs every bench of benches/blocks.toml (shifter, hold, bias, switch, buffer, sequencer) and the duty bench at 10%, 50% and 90% at each crossing through `signoff sim benches/blocks.toml`, four at a time, and writes build/crossings/table.md with benches/crossings.tcl, which reads the figures that each run printed. A run that prints no figure is listed as failed, and the target then exits with an error after writing the table. dead_time has no bench of its own at the crossings: the duty bench drives it from the level shifter and loads it with the buffers, and its dead times and delays are in the duty table.

The duty bench picks the on-resistance of its output precharge from vin, so at a crossing whose vin belongs to another process family its start is a little off. Every figure below is read from clocks 11 and 12 as at the corners, and the steady bench was not run at the crossings.

## Results

The tables come from one run of `make crossings` on the schematic of every block of the final design: dead_time sized for the wiring of its drawn layout and sensing gh, and the bias giving vbp from its own branch (about 3 minutes, four runs at once). Every block works at every crossing, and no locked row of the duty bench is missed there: the largest duty error is 1.45% (ff_hot_lowvdd_lowvin, 10%), the longest delay 2.94 ns (ss_rc_low, 10%), and the dead times stay within 0.34 to 0.68 ns. sw crosses 50% exactly twice in every period. The level shifter's pull-down edge at its worst crossing (ss_cold_lowvdd_highvin) is 0.41 ns rising and 0.43 ns falling, inside its 0.9 ns budget. On a 1 V/us fall of vdd the vdd-absent hold comes back between 0.13 V (ss_rc_low) and 0.53 V of vdd. The run before dead_time sensed gh gave a largest duty error of 1.77% at the same point and the same delays and dead times within 0.07 ns.

### bias

| Corner | sink_ua | source_ua | bias_supply_ua | settle_ns | off_after_ua |
|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 16.85 | 16.75 | 52.74 | 30.72 | 0.00516 |
| ff_rc_high | 5.539 | 5.658 | 21.79 | 8.902 | 4.562e-05 |
| ss_cold_highvdd_lowvin | 5.818 | 5.816 | 19.9 | 17.35 | 0.0008361 |
| ss_cold_lowvdd_highvin | 6.81 | 6.971 | 24.18 | 11.67 | 0.0001615 |
| ss_rc_low | 18.46 | 18.12 | 57.31 | 58.96 | 0.0153 |

### buffer

| Corner | hs_off_ns | hs_on_ns | ls_off_ns | ls_on_ns | off_skew_ns | short_gl_ns |
|---|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 0.7464 | 0.8078 | 0.8406 | 0.8695 | 0.09416 | 0.7093 |
| ff_rc_high | 0.5042 | 0.5194 | 0.5709 | 0.5479 | 0.0667 | 0.8638 |
| ss_cold_highvdd_lowvin | 0.6589 | 0.6968 | 0.7488 | 0.7389 | 0.08991 | 0.7986 |
| ss_cold_lowvdd_highvin | 0.554 | 0.5691 | 0.6272 | 0.5944 | 0.07321 | 0.8641 |
| ss_rc_low | 0.8443 | 0.9084 | 0.9532 | 0.9715 | 0.1089 | 0.6626 |

### duty

| Corner | duty_error_pct | crossings | delay_rise_ns | delay_fall_ns | dead_time_rise_ns | dead_time_fall_ns | valley_ma |
|---|---|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin_duty=0.1 | 1.449 | 2 | 2.541 | 2.251 | 0.4736 | 0.5632 | -11.76 |
| ff_hot_lowvdd_lowvin_duty=0.5 | 0.1742 | 2 | 1.95 | 1.985 | 0.3917 | 0.5811 | -344.9 |
| ff_hot_lowvdd_lowvin_duty=0.9 | 0.1354 | 2 | 2.052 | 2.08 | 0.4181 | 0.6154 | -112.2 |
| ff_rc_high_duty=0.1 | 0.5638 | 2 | 1.48 | 1.593 | 0.3897 | 0.4358 | -78.52 |
| ff_rc_high_duty=0.5 | 1.085 | 2 | 1.3 | 1.517 | 0.3384 | 0.4218 | -450.5 |
| ff_rc_high_duty=0.9 | 0.8675 | 2 | 1.4 | 1.573 | 0.3725 | 0.4483 | -119.3 |
| ss_cold_highvdd_lowvin_duty=0.1 | 0.5747 | 2 | 2.252 | 2.137 | 0.4728 | 0.5509 | -35.31 |
| ss_cold_highvdd_lowvin_duty=0.5 | 1.129 | 2 | 1.701 | 1.926 | 0.4033 | 0.5756 | -356 |
| ss_cold_highvdd_lowvin_duty=0.9 | 0.9589 | 2 | 1.808 | 1.999 | 0.4444 | 0.5939 | -93.13 |
| ss_cold_lowvdd_highvin_duty=0.1 | 0.07568 | 2 | 1.878 | 1.893 | 0.3986 | 0.4639 | -66.08 |
| ss_cold_lowvdd_highvin_duty=0.5 | 0.6297 | 2 | 1.65 | 1.776 | 0.3408 | 0.4589 | -445.7 |
| ss_cold_lowvdd_highvin_duty=0.9 | 0.4734 | 2 | 1.738 | 1.832 | 0.3792 | 0.4794 | -133.5 |
| ss_rc_low_duty=0.1 | 0.6087 | 2 | 2.937 | 2.815 | 0.523 | 0.4748 | -24.72 |
| ss_rc_low_duty=0.5 | 0.09759 | 2 | 2.268 | 2.288 | 0.4411 | 0.6588 | -341.8 |
| ss_rc_low_duty=0.9 | 0.2951 | 2 | 2.342 | 2.401 | 0.3911 | 0.6815 | -113.9 |

### hold

| Corner | vdd_release | vdd_off | vdd_assert | idrv_absent | idrv_peak | idrv_up |
|---|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 0.8826 | 0.9427 | 0.2032 | 2.524e-09 | 5.786e-06 | 3.557e-08 |
| ff_rc_high | 1.061 | 1.114 | 0.5261 | 2.548e-11 | 1.082e-05 | 2.064e-07 |
| ss_cold_highvdd_lowvin | 1.118 | 1.167 | 0.2443 | 2.103e-11 | 8.71e-06 | 1.202e-08 |
| ss_cold_lowvdd_highvin | 1.137 | 1.191 | 0.4807 | 2.525e-11 | 1.034e-05 | 1.358e-07 |
| ss_rc_low | 0.9604 | 1.022 | 0.1334 | 8.805e-10 | 5.55e-06 | 2.475e-08 |

### sequencer

| Corner | clk_to_run_ns | en_to_run_ns | failures |
|---|---|---|---|
| ff_hot_lowvdd_lowvin | 0.2196 | 0.1519 | 0 |
| ff_rc_high | 0.1616 | 0.1183 | 0 |
| ss_cold_highvdd_lowvin | 0.2283 | 0.1658 | 0 |
| ss_cold_lowvdd_highvin | 0.3507 | 0.252 | 0 |
| ss_rc_low | 0.3442 | 0.2367 | 0 |

### shifter

| Corner | delay_rise_ns | delay_fall_ns |
|---|---|---|
| ff_hot_lowvdd_lowvin | 0.3056 | 0.3013 |
| ff_rc_high | 0.1865 | 0.1978 |
| ss_cold_highvdd_lowvin | 0.222 | 0.2298 |
| ss_cold_lowvdd_highvin | 0.4111 | 0.4264 |
| ss_rc_low | 0.3829 | 0.3782 |

### switch

| Corner | ron_hs | ron_ls | leak_hs_ua | leak_ls_ua | csw_pf |
|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 0.8621 | 0.9204 | 0.02155 | 0.4559 | 5.095 |
| ff_rc_high | 0.4977 | 0.5141 | 4.684e-05 | 6.658e-05 | 4.957 |
| ss_cold_highvdd_lowvin | 0.6506 | 0.6232 | 3.01e-05 | 3.223e-05 | 5.145 |
| ss_cold_lowvdd_highvin | 0.5468 | 0.5513 | 4.187e-05 | 3.899e-05 | 5.033 |
| ss_rc_low | 0.966 | 1.017 | 0.003012 | 0.09703 | 5.196 |

The units follow the figure names (ns, uA, mA, pF, ohm for ron). vdd_release, vdd_off and vdd_assert are the vdd at which the vdd-absent hold lets go at vdrv/2, falls under 0.3 V and comes back, in volts, and idrv figures are the vdrv current of the level shifter in amperes.
