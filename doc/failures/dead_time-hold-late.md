# dead_time: a hold that closed after the request had gone

The first hold of the high side's turn-off was taken from the comparator alone: hs_on was held while C_T was above the comparator's trip. At slow_hot and 10% duty (duty bench, schematic) the charge lifts C_T at about 0.4 V/ns, and the comparator's output crossed the next gate's threshold 0.5 to 1 ns after the charge began, later than the request went off. hs_on fell part of the way, stopped near 1.7 V when the hold closed, and the pulse came out short.

The hold now closes as soon as gl is sensed low (t_glb), before the request can go off. It is released by t_relset, which falls once the discharge is running and the comparator sees C_T back at its trip, and a latch (t_rel, t_relb) keeps it released until the next clear. The same latch stops the discharge, so C_T rests just under the trip and the next clear has little to restore.
