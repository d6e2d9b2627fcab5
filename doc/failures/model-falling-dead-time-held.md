# Model low at 10% duty: one falling dead time for every pulse

With the falling dead time of a 6 ns pulse (0.76 ns at typical, 0.86 ns at slow_cold), the model's averaged sw at 10% duty was 0.95% of vin below the transistors' at typical and 1.58% below at slow_cold (make model-check).
A probe of the duty bench at typical and 10% showed a falling dead time of 0.415 ns, and a run of 2, 3, 4 and 11 ns pulses gave 0.415, 0.750, 0.760 and 0.818 ns: a pulse that the correction's hold lengthens lets the low side turn on soon after the high side, because the low side's own delay has already run out.
The model held sw below pgnd for 0.3 to 0.4 ns too long at low duty, which also lowered the coil valley and kept the next rise from swinging.

The edge deck now measures the falling dead time of a held pulse (pulse 4) beside that of a free one, and the model uses it once the hold lengthens the pulse; the rising dead time after a 2 ns low time (pulse 6) is handled the same way for 90% duty.
The 10% points then came within 0.84% of vin of the transistors at every corner.
