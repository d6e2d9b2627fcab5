# Gate buffers swallowed a short turn-on request

At slow_hot and 90% duty the duty bench stopped with "gl has no edge".
pwm is low for only 2 ns there, and the low side's turn-on request reached buffer_ls about 1.1 ns wide.
buffer_ls had two stages, and its 8 um turn-on NMOS had to pull down about 0.9 pF of final-stage gates, which took longer than the request lasted.
gl rose to 0.07 V and fell back.

Both buffers are now chains with a fan-out near 3 per stage, five stages in buffer_hs and four in buffer_ls, typed out by xschem/buffer.py.
A 0.8 ns request at the buffer input now reaches gl 0.59 ns wide at slow_hot in benches/blocks/buffer_tb.sp, and the 90% runs measure at every corner.
The turn-off and turn-on paths of both buffers stay within 0.1 ns of each other from ss at 105 C to ff at -40 C.
