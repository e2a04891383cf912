rppd array resistance
* each array carries a small current, from PLUS to a grounded MINUS and VSS

.param itest=10u

Vsupply vdd 0 {vdd}

Iseries vdd plus_s4 {itest}
Xseries plus_s4 0 0 rppd_array_s4_w1_l4

Iparallel vdd plus_p4 {itest}
Xparallel plus_p4 0 0 rppd_array_p4_w1_l2

.control
op
let rppd_array_s4_w1_l4_ohm = v(plus_s4)/@iseries[dc]
let rppd_array_p4_w1_l2_ohm = v(plus_p4)/@iparallel[dc]
print rppd_array_s4_w1_l4_ohm rppd_array_p4_w1_l2_ohm
.endc

.end
