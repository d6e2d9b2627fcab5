# buffer_hs and buffer_ls: dead time that moved with the corner

The first buffers had turn-on devices about four times weaker than the turn-off devices, to keep the crowbar charge low and to add dead time.
The turn-on edges then took 1.5 to 2.2 ns at typical, and the gap between the 50% points of gl falling and gh falling grew from 0.70 ns (ff, -40 C) to 1.14 ns (ss, 105 C).
That spread of 0.44 ns alone is wider than the 0.25 to 0.4 ns window of the rising dead time, so dead_time could not have held it.
The turn-on devices were made nearly as strong as the turn-off devices.
Those buffers then added -0.05 to -0.02 ns to the rising dead time and 0.10 to 0.17 ns to the falling one (1.0 V points) over the five corners, and the supply charge per cycle at typical rose from 61 to 68 pC in buffer_hs and from 20 to 25 pC in buffer_ls.
The tapered chains that followed (buffer-short-request.md) keep the same rule.
