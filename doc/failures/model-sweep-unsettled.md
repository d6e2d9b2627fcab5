# Model sweep did not settle at 10% and 11% duty

The model bench stopped at slow_cold with "10% duty did not settle", first with a sharp change between the free and the held falling dead time, and later, on the planted fault of the dead-time capacitor, at 11% with the periods repeating in a cycle of ten.
In that cycle the weak swing of sw peaked near the sw trip, so the trip, and with it the correction's stretch, came early in some periods and on the hard-switched rise in others; the averaged sw moved by 0.16% of vin from period to period and never met the period-by-period test.
A sweep that stops is a bench that cannot run, which no fault can be caught by.

The falling dead time now moves to its held value over the first 50 ps of hold, and a duty that has not settled after 120 periods is taken as the mean of forty periods once two such means agree within 0.005% of vin.
Every corner of the clean design and of the fault then settles; the clean design's results did not change, because all of its duties settle period by period within 40 periods.
