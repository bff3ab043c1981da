* Butterworth-van Dyke model of the CMUT gas sensor
.subckt lazosc_sensor a b tkick=1u ikick=1n arm=1 lm=4.42m
* motional arm, fs = 3.6 MHz, Q = 200; arm=0 opens it and leaves C0 alone across the pins
Rm a m1 {arm > 0 ? 500 : 1e15}
Lm m1 m2 {lm}
Cm m2 b 0.442p
* static capacitance
C0 a b 2p
* ikick is held in Lm at the operating point and released at tkick. The default 1 nA lets growth
* start from the thermal level and not from a solver kick; the model bench starts near the final
* amplitude with the arm current of the oscillation
Ikick m2 m1 pwl(0 {ikick} {tkick} {ikick} {tkick+5n} 0)
.ends
