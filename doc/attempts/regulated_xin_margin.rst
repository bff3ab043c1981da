Peaks of xin inside the supply rails, regulated
===============================================

The row asks for 0.1 V or more between the peaks of xin and each supply rail with the regulator in
the loop. The design as committed gives 0.184 V at tt, 0.411 V at ss_cold and -10 mV at ff_hot
(amp_envelope in the CI run of this revision, extracted netlists of every drawn cell).

Analysis
   The bottom limiter sets the core current and the top limiter sits in its linear region, so the
   inverter's PMOS works against a stiff top rail. When the regulator lowers the NMOS current, the bias
   of xin rises until the PMOS carries the same current, by about as much as the amplitude falls. The
   plan took the bias of xin as fixed (0.44 V under vdd at ff_hot). It is 0.29 V under vdd at ff_hot
   once regulated.

The attempts below were made on scratch decks outside the project (schematic netlists, 1 ns step
limit, 150 us, the regulator replaced by a fixed shift of a limiter gate through a scratch source).

Attempt 1
   Fixed cuts of the bottom limiter's gate at ff_hot. 0 mV, 20 mV, 35 mV, 45 mV and 55 mV give an
   amplitude of 0.60 V, 0.44 V, 0.34 V, 0.28 V and 0.23 V, and xin peaks at 2.03 V, 2.00 V, 1.96 V,
   1.91 V and 1.84 V against a 1.9 V supply. Inside the amplitude window the margin is at best 0.06 V.

Attempt 2
   Cutting the top limiter instead (its gate raised by 40 mV and 60 mV at ff_hot). The bottom limiter
   then leaves saturation, the bias of xin falls to 0.57 V and 0.25 V, and xin swings to vss or
   below it, so the margin is lost on the other rail.

Attempt 3
   The committed regulator at ff_hot settles at 0.305 V with xin 1.607 V in the mean: -10 mV (CI
   run). The same deck with the regulator's schematic gave -17 mV.

With the drawn amplifier (a low-threshold PMOS of 50 um for headroom at ss_cold) the row is out of
reach by either limiter. It needs about 0.1 V more source-gate voltage on the PMOS at ff_hot, which
the headroom at ss_cold does not allow with the same device.
