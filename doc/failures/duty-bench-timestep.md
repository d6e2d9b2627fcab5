# Duty bench failed with "timestep too small" at 50% duty

After the buffers were tapered, the duty runs at 50% duty failed at typical, fast_hot and fast_cold, each about 1.4 ns after a rising pwm edge.
There the coil current of -0.4 A lifts sw 1.4 V above vin before the high side turns on, and the gate-drain charge of switch_hs lifts gh 0.6 to 0.7 V above vdrv.
The last time points showed the internal body nodes of the final buffer_hs PMOS (1200 um in 150 fingers, one instance) swinging by hundreds of millivolts while its drain junction came into forward bias.
No simulator option tried (gear, reltol, abstol, chgtol, gmin, rshunt, a smaller maximum step) passed all three runs.

Each wide buffer device is now split into rows of at most 200 um, one instance a row, as the layout would draw them, and the gh pull-up grew to 1.6 mm so that gh stays closer to vdrv while sw swings.
The fifteen corner and duty runs and thirty mismatch runs at 50% (typical, fast_hot, fast_cold) then finished.
One mismatch sample at fast_hot still failed with the 1.2 mm pull-up, and passed with the 1.6 mm one.
