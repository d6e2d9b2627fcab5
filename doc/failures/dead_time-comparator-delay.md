# dead_time: a comparator that set the dead time

The first dead-time generator charged a 32 fF MIM capacitor from a vbp mirror and compared it with the drop of the same current across a res_high_po, so that the delay was R C times a mirror ratio. The comparator was a PMOS pair with a mirror load on a 60 uA tail. Its reference sat at 0.36 V, and its output needed 0.5 ns to cross the next inverter's threshold after the ramp passed the reference. With the interlock waiting for the other side's output before the ramp started, the rising dead time at typical and 50% came out near 1.1 ns, against 0.25 to 0.4 ns, and the comparator's share did not track R C.

The comparator was replaced by a plain R C: a res_high_po into a 3.2 by 3.2 um MIM capacitor, driven through a pull-up gated by vbp, so that it still cannot turn a switch on with the bias off. With that change the rising and falling dead times at typical and 50% duty came out at 0.31 and 0.32 ns. The delay was later moved behind the interlock (dead_time-interlock-bound.md).
