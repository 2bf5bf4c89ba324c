# Servo phase margin blind to the loop's sign

The first servo bench read the phase margin as 180 degrees plus the loop phase at unity gain, with the phase taken as ngspice's continuous phase. With the injection pair wired to the wrong integrator plates (the planted fault servo_sign) the loop is positive feedback, its continuous phase starts near 180 degrees, and the bench printed a margin of 259 degrees, which passed.

- Cause: the continuous phase was never brought into one turn, so a loop of the wrong sign looked like one with a large margin.
- Fix: the phase at unity gain is taken into (-360, 0] before the margin is formed. The faulted copy now reads -101 degrees and the correct design still reads 78.7 degrees (servo at tt, schematic).
