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

The tables come from one run of `make crossings` on the schematic of every block, with dead_time at its final design (the pulse-width correction with the hold from the end of the clear). Every block works at every crossing, and no locked row of the duty bench is missed there: the largest duty error is 2.14% (ff_rc_high, 90%), the longest delay 3.20 ns (ss_rc_low, 10%), and the dead times stay within 0.32 to 0.57 ns. sw crosses 50% exactly twice in every period. The level shifter's pull-down edge at its worst crossing (ss_cold_lowvdd_highvin) is 0.41 ns rising and 0.43 ns falling, inside its 0.9 ns budget.

### bias

| Corner | sink_ua | source_ua | bias_supply_ua | settle_ns | off_after_ua |
|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 16.85 | 16.73 | 35.94 | 21.29 | 0.005142 |
| ff_rc_high | 5.539 | 5.322 | 16.21 | 10.66 | 4.23e-05 |
| ss_cold_highvdd_lowvin | 5.818 | 5.639 | 14.08 | 19.98 | 0.0008332 |
| ss_cold_lowvdd_highvin | 6.81 | 6.383 | 17.34 | 13.74 | 0.000158 |
| ss_rc_low | 18.46 | 18.46 | 38.99 | 27.83 | 0.01529 |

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
| ff_hot_lowvdd_lowvin_duty=0.1 | 0.3962 | 2 | 2.658 | 2.579 | 0.4546 | 0.458 | -30.77 |
| ff_hot_lowvdd_lowvin_duty=0.5 | 0.1162 | 2 | 2.113 | 2.137 | 0.3742 | 0.4873 | -344.5 |
| ff_hot_lowvdd_lowvin_duty=0.9 | 0.1798 | 2 | 2.223 | 2.259 | 0.4328 | 0.5184 | -109 |
| ff_rc_high_duty=0.1 | 1.504 | 2 | 1.537 | 1.838 | 0.3661 | 0.3575 | -96.34 |
| ff_rc_high_duty=0.5 | 2 | 2 | 1.394 | 1.794 | 0.3156 | 0.344 | -450.2 |
| ff_rc_high_duty=0.9 | 2.144 | 2 | 1.547 | 1.976 | 0.3699 | 0.3669 | -74.84 |
| ss_cold_highvdd_lowvin_duty=0.1 | 0.9362 | 2 | 2.135 | 2.322 | 0.4726 | 0.4701 | -44.42 |
| ss_cold_highvdd_lowvin_duty=0.5 | 1.239 | 2 | 1.829 | 2.077 | 0.4057 | 0.4844 | -356.5 |
| ss_cold_highvdd_lowvin_duty=0.9 | 1.266 | 2 | 1.949 | 2.202 | 0.4618 | 0.4984 | -83.81 |
| ss_cold_lowvdd_highvin_duty=0.1 | 1.015 | 2 | 1.92 | 2.123 | 0.3753 | 0.3783 | -83.49 |
| ss_cold_lowvdd_highvin_duty=0.5 | 1.424 | 2 | 1.747 | 2.032 | 0.3222 | 0.3713 | -446.4 |
| ss_cold_lowvdd_highvin_duty=0.9 | 1.567 | 2 | 1.867 | 2.18 | 0.3736 | 0.3868 | -100.1 |
| ss_rc_low_duty=0.1 | 2.026 | 2 | 2.792 | 3.198 | 0.5028 | 0.4654 | -46.43 |
| ss_rc_low_duty=0.5 | 0.04312 | 2 | 2.451 | 2.46 | 0.4247 | 0.554 | -340.1 |
| ss_rc_low_duty=0.9 | 0.3087 | 2 | 2.534 | 2.596 | 0.4705 | 0.5714 | -112.6 |

### hold

| Corner | vdd_release | vdd_off | vdd_assert | idrv_absent | idrv_peak | idrv_up |
|---|---|---|---|---|---|---|
| ff_hot_lowvdd_lowvin | 0.8073 | 0.8509 | 0.4778 | 2.524e-09 | 2.722e-06 | 3.557e-08 |
| ff_rc_high | 0.9984 | 1.035 | 0.7523 | 2.548e-11 | 5.408e-06 | 2.064e-07 |
| ss_cold_highvdd_lowvin | 1.051 | 1.086 | 0.6249 | 2.103e-11 | 3.988e-06 | 1.202e-08 |
| ss_cold_lowvdd_highvin | 1.071 | 1.108 | 0.7697 | 2.525e-11 | 5.029e-06 | 1.358e-07 |
| ss_rc_low | 0.8802 | 0.9248 | 0.4767 | 8.805e-10 | 2.544e-06 | 2.475e-08 |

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
