sg13_lv mirror ratios
* each mirror takes its reference into IN from a current source, with its outputs held at their working voltages

.param iunit_dac=5u iunit_bias=145u iunit_comparator=10u

Vsupply vdd 0 {vdd}
Vsupply12 vdd12 0 1.2

* trim DAC, outputs at the emitter of its npn13G2 cascode
* VB follows IN, as a replica bias would. A fixed VB cannot keep both cascodes saturated over the kit's spread of Vth.
Idac vdd in_dac {2*iunit_dac}
Vdac_vb vb_dac in_dac 0.18
Vdac1 out1_dac 0 0.6
Vdac2 out2_dac 0 0.6
Vdac3 out3_dac 0 0.6
Vdac4 out4_dac 0 0.6
Xdac in_dac out1_dac out2_dac out3_dac out4_dac vb_dac 0 nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas

* equalizer bias, output into the npn13G2 reference at its lowest collector voltage
Ibias in_bias 0 {iunit_bias}
Vbias_vb in_bias vb_bias 0.39
Vbias1 out1_bias 0 0.9
Xbias in_bias out1_bias vb_bias vdd 0 pmos_mirror_1_4_w40_l0p5_ng8_cas

* comparator load at its trip point, and tail into the source of the input pair
Iload vdd12 in_load {2*iunit_comparator}
Vload1 out1_load 0 0.42
Xload in_load out1_load 0 nmos_mirror_2_2_w2_l1_ng1

Itail in_tail 0 {2*iunit_comparator}
Vtail1 out1_tail 0 0.8
Xtail in_tail out1_tail vdd12 0 pmos_mirror_2_4_w4_l1_ng1

.control
op
let nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_in_ua = 1e6*@idac[dc]
let nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out1_ua = -1e6*i(vdac1)
let nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out2_ua = -1e6*i(vdac2)
let nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out3_ua = -1e6*i(vdac3)
let nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out4_ua = -1e6*i(vdac4)
let pmos_mirror_1_4_w40_l0p5_ng8_cas_in_ua = 1e6*@ibias[dc]
let pmos_mirror_1_4_w40_l0p5_ng8_cas_out1_ua = 1e6*i(vbias1)
let nmos_mirror_2_2_w2_l1_ng1_in_ua = 1e6*@iload[dc]
let nmos_mirror_2_2_w2_l1_ng1_out1_ua = -1e6*i(vload1)
let pmos_mirror_2_4_w4_l1_ng1_in_ua = 1e6*@itail[dc]
let pmos_mirror_2_4_w4_l1_ng1_out1_ua = 1e6*i(vtail1)
print nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_in_ua nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out1_ua
print nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out2_ua nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out3_ua
print nmos_mirror_2_1_2_4_8_w4_l2_ng1_cas_out4_ua
print pmos_mirror_1_4_w40_l0p5_ng8_cas_in_ua pmos_mirror_1_4_w40_l0p5_ng8_cas_out1_ua
print nmos_mirror_2_2_w2_l1_ng1_in_ua nmos_mirror_2_2_w2_l1_ng1_out1_ua
print pmos_mirror_2_4_w4_l1_ng1_in_ua pmos_mirror_2_4_w4_l1_ng1_out1_ua
.endc

.end
