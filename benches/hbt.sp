hbt pair delta vbe
* each half is diode-connected and fed from vdd at 10 uA per emitter, E grounded
* skew scales the current of half A for the tests, and stays 1 in sign-off

.param iemitter=10u skew=1

Vsupply vdd 0 {vdd}

Ia1 vdd a1 {2*iemitter*skew}
Ib1 vdd b1 {2*iemitter}
Xnx1 a1 b1 a1 b1 0 0 hbt_pair_nx1

Ia4 vdd a4 {8*iemitter*skew}
Ib4 vdd b4 {8*iemitter}
Xnx4 a4 b4 a4 b4 0 0 hbt_pair_nx4

.control
op
let dvbe_nx1_mv = 1000*(v(a1)-v(b1))
let dvbe_nx4_mv = 1000*(v(a4)-v(b4))
print dvbe_nx1_mv dvbe_nx4_mv
.endc

.end
