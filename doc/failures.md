# Design failures

Each entry gives what failed, its cause and the fix. Figures name their run.

## Loop bench too slow at a 2 ps time step

The whole transistor loop (1,172 BSIM-CMG devices, 3,014 circuit equations) ran 25 time points a second at tt with the time step capped at 2 ps, so a 90-cycle settling run would have taken more than two hours a corner. The cost is in the device evaluations: about 3.5 Newton iterations a point and about 12 µs a device evaluation on this machine, measured with `rusage` on the first nanosecond of the open-loop deck. The cap was raised to 1/50 of the 6 GHz ring period (3.3 ps), 50 steps a cycle being enough for frequency and phase, and the settling run was cut from 90 to 60 reference cycles after the pump is released. With the pump current (61 µA) and ring gain (6.97 GHz/V) of the pfdcp bench at tt, the loop's unity-gain frequency is about 8.5 MHz, a time constant of about five reference periods.
