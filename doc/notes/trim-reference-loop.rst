Trim DAC reference loop
=======================

The first trim DAC reference drove a PMOS from the amplifier that forces vcm
across the 1.2 MOhm rppd string. The resistor node then sat inside the loop as
a second low-frequency pole near the crossover.

An NMOS follower now forces vcm across the resistor and keeps that node at a
low impedance, and 1 pF of cap_cmim on the amplifier output sets the dominant
pole. A 12 mV step on vcm settles without overshoot at every corner
(trim_unit through
signoff sim at each corner, schematic).
