# switch_hs and switch_ls: on-resistance above 0.7 ohm

The first arrays were sized with nrd and nrs at zero (9.4 mm of PMOS, 3.0 mm of NMOS) and read 0.69 and 0.68 ohm.
With nrd and nrs set to the kit's xschem default of 0.29/W, the same arrays read 0.78 and 0.77 ohm at typical.
The g5v0d10v5 models put the drift region into the diffusion sheet resistance (rsh of about 1500 ohm for the PMOS), which is scaled by nrd and nrs, so these values are not negligible on a wide device.
The models were fitted with their own default of 0.14/W, so both arrays now use that value and were widened to 10 mm and 3.1 mm.
They read 0.69 and 0.70 ohm at typical.
