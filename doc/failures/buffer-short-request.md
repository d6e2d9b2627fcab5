# Gate buffers swallowed a short turn-on request

At slow_hot and 90% duty the duty bench stopped with "gl has no edge".
pwm is low for only 2 ns there, and the low side's turn-on request reached buffer_ls about 1.1 ns wide.
buffer_ls had two stages, and its 8 um turn-on NMOS had to pull down about 0.9 pF of final-stage gates, which took longer than the request lasted.
gl rose to 0.07 V and fell back.

Both buffers are now chains with a fan-out near 3 per stage, five stages in buffer_hs and four in buffer_ls, typed out by xschem/buffer.py.
In benches/blocks/buffer_tb.sp at ss and 105 C, a request 0.85 ns wide at the buffer input now holds gl above 1.0 V for 0.66 ns, and the 90% duty runs measure at every corner.
In the same bench the two turn-off paths (to the 1.0 V points) differ by 0.07 to 0.11 ns from ss at 105 C to ff at -40 C, the high side's being the faster, and each buffer's turn-on path stays within 0.07 ns of its turn-off path.
