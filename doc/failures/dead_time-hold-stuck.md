# dead_time: a hold that kept the high side on

At typical and 50% duty the duty bench printed no sw edge at all. The bench's operating point holds sw at its precharge, and the sw sense divider, which has no DC path, started at 0 V. When sw rose to vin the divider lifted only to about 1.1 V, below its inverter's trip. The charge never ended, the hold stayed closed, the low side's turn-on waited for hs_on to fall, and the high side stayed on for the whole run. A real sw that stays below the sense trip with the high side on, for example under an output short, would do the same.

An overflow detector now watches C_T. It is an inverter with a 0.42/4 um NMOS, so it trips near 0.7 vdrv, well above the highest C_T of a real charge. When C_T passes it, t_ovf releases the hold through t_relset, so the high side turns off, the low side turns on and the clear resets everything. After the change the same run gave a duty error of 1.84%.

The overflow detector did not cover an enable into a charged output, where the discharge in each off-time pulls C_T back before it acts; that case and its fix are in "dead_time: an enable into a charged output held the high side on".
