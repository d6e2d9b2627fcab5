# dead_time: a hold that lost the race against the request

With the level shifter's faster falling request, the duty bench (schematic) printed a duty error of 4.70% at slow_hot and 10% duty, a falling delay of 2.26 ns and a coil valley of +40 mA, so the coil current never reversed. The hold of the high side's turn-off closed only once gl was sensed low (t_glb). At slow_hot and 10% the high side turns on after pwm has already fallen, and the request went off (h_reqb rising) 0.36 ns before t_holdb fell. hs_on fell with the request, gh only ran partway down, and sw gave a short pulse.

The hold now closes at the end of the clear, as ls_on falls, which comes before the high side's delay can end. The pull-ups of the clear gate are 8 um, with the ls_on device next to the output, so that t_holdb falls before hs_on rises at every corner. While the hold is closed, MO8h in parallel with MO1h lets the finished delay turn hs_on on without the request, so that a request that goes off just before or as hs_on rises still gives a held pulse instead of a runt. The charge still starts on gl sensed low.

Closing the hold earlier exposed a second race at 90% duty. The release latch is reset by the clear, but t_relset, which sets it, rose again only 1.1 ns after the request came back, at slow_hot later than the 1.1 ns clear. The latch then stayed released, and every other pulse went unheld. MPrlso and MPrlsc are now 6 um, so that t_relset is back up while the clear is still on.
