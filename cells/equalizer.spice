* equalizer: cascode with double-tuned input and filter (d) output network, 2.5 V
* hand sizes (Equalizer document, Sizing) until the sizing study rewrites the .param lines
* inductors are inductor2 sets of the primitives catalogue (w s d um, turns), capacitors m units of cap_cmim,
* resistors m parallel rppd segments

* input match
.param cin_side=12.02u
.param lch_w=6u lch_s=2.1u lch_d=140u lch_n=2
.param lb_w=6u lb_s=2.1u lb_d=130u lb_n=2
.param le_w=6u le_s=2.1u le_d=40u le_n=1
.param byp_side=22.31u

* output network
.param lm_w=6u lm_s=2.1u lm_d=124u lm_n=1
.param rm_w=2u rm_l=1u rm_n=2
.param cm_side=8.19u
.param rf_w=4u rf_l=0.5u rf_n=2
.param lf_w=6u lf_s=2.1u lf_d=130u lf_n=2
.param cf_side=14.84u
.param rsh_l=7.4u tap_side=3.5u

* bias: Nx 1 reference at 1:20, pushed by 4 x 145 uA from the cascoded pmos mirror
.param rb_l=3.6u rbref_l=38.65u
.param rcas_l=10.18u rref_l=39.6u rdrop_l=1.66u
.param ic1_design=11.6m

* cascode base at the code-8 voltage until the trim DAC exists
.param rb2a_l=4.29u rb2b_l=25.27u
.param nvar=10

.subckt equalizer RFIN RFOUT TAP8 TAP12 VCC VSS

* input match
XCIN RFIN n1 cap_cmim w={cin_side} l={cin_side} m=2
XLCH n1 byp VSS inductor2 w={lch_w} s={lch_s} d={lch_d} nr_r={lch_n}
XLB n1 b1 VSS inductor2 w={lb_w} s={lb_s} d={lb_d} nr_r={lb_n}
XCBYP byp VSS cap_cmim w={byp_side} l={byp_side} m=4
XRB byp bias VSS rppd w=1u l={rb_l}

* cascode
XQ1A c1 b1 e1 VSS npn13G2 Nx=10
XQ1B c1 b1 e1 VSS npn13G2 Nx=10
XLE e1 VSS VSS inductor2 w={le_w} s={le_s} d={le_d} nr_r={le_n}
XQ2 x b2 c1 VSS npn13G2 Nx=10
XRB2A VCC b2 VSS rppd w=1u l={rb2a_l}
XRB2B b2 VSS VSS rppd w=1u l={rb2b_l}
XCB2 b2 VSS cap_cmim w={byp_side} l={byp_side} m=4

* slope trim varactor bank, inversion mode
XMV x b2 x VCC sg13_lv_pmos w=20u l=0.13u ng=10 m={nvar} rfmode=1

* output network
XLM x VCC VSS inductor2 w={lm_w} s={lm_s} d={lm_d} nr_r={lm_n}
XRM x VCC VSS rppd w={rm_w} l={rm_l} m={rm_n}
XCM x RFOUT cap_cmim w={cm_side} l={cm_side} m=2
XRF RFOUT nf VSS rppd w={rf_w} l={rf_l} m={rf_n}
XLF nf nfc VSS inductor2 w={lf_w} s={lf_s} d={lf_d} nr_r={lf_n}
XCF nfc VSS cap_cmim w={cf_side} l={cf_side} m=2
XRSH RFOUT VSS VSS rppd w=1u l={rsh_l}

* detector taps
XCT8 RFOUT TAP8 cap_cmim w={tap_side} l={tap_side} m=2
XCT12 RFOUT TAP12 cap_cmim w={tap_side} l={tap_side} m=2

* bias reference, base current compensated by 20 x R_B in its own base
XQREF bias bref VSS VSS npn13G2 Nx=1
XRBREF bias bref VSS rppd w=0.5u l={rbref_l}
XRDROP out1 bias VSS rppd w=1u l={rdrop_l}

* cascoded pmos mirror, 1:4, self-biased cascode
XM1 m_in in VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XC1 in vb m_in VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XM2 m_out in VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=4
XC2 out1 vb m_out VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=4
XRCAS in vb VSS rppd w=1u l={rcas_l}
XRREF vb VSS VSS rppd w=1u l={rref_l}

* supply bypass
XCVCC VCC VSS cap_cmim w={byp_side} l={byp_side} m=4

.ends equalizer
