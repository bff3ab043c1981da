* Butterworth-van Dyke model of the CMUT gas sensor
.subckt lazosc_sensor a b tkick=1u
* motional arm, fs = 3.6 MHz, Q = 200
Rm a m1 500
Lm m1 m2 4.42m
Cm m2 b 0.442p
* static capacitance
C0 a b 2p
* 1 nA is held in Lm at the operating point and released at tkick, so that
* growth starts from the thermal level and not from a solver kick
Ikick m2 m1 pwl(0 1n {tkick} 1n {tkick+5n} 0)
.ends
