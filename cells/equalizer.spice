* equalizer: cascode with double-tuned input and filter (d) output network, 2.5 V, 4-bit slope trim
* sizes written by the sizing study (python -m heslopecells.sizing.study --accept 4 at commit 475ffd5: trial 126 of 140 at seed 11, accepted at every corner); edit the study, not these lines
* inductors are inductor2 sets of the primitives catalogue (w s d um, turns), capacitors m units of cap_cmim,
* resistors m parallel rppd segments

* emitters of each Q1 device and of Q2
.param q1_nx=10 q2_nx=10

* input match
.param cin_side=12.01u
.param lch_w=6u lch_s=2.1u lch_d=140u lch_n=2
.param lb_w=6u lb_s=2.1u lb_d=145u lb_n=2
.param le_w=6u le_s=2.1u le_d=40u le_n=1
.param byp_side=22.31u

* output network
.param lm_w=6u lm_s=2.1u lm_d=123u lm_n=1
.param rm_w=2u rm_l=0.95u rm_n=2
.param cm_side=8.46u
.param rf_w=4u rf_l=0.74u rf_n=3
.param lf_w=6u lf_s=2.1u lf_d=132u lf_n=2
.param cf_side=14.86u
.param rsh_l=7.4u tap_side=3.5u

* bias: the core current held at 50 mV on R_SEN (12 x 20/4 um) by the divider R_T1, R_T2 and the pmos loop,
* rt1_l by the bias rule of the sizing study; stage-1 drain resistors, output drop, miller side, core bypass units
.param rb_l=3.6u rt1_l=11.22u rt2_l=128.6u rsen_n=12
.param rdx_l=232u rdo_l=17u cc_side=42.4u ccore_n=32
.param ic1_design=10.7m

* slope trim: 0.85 V reference, sense divider on Q2's emitter (code 0 at 0.89 V, 32 mV a code),
* dac chain at 20 uA (10 uA a unit), ota drain resistors, ota tail in dac units
.param rra_l=123u rrb_l=63.4u
.param rs1_l=12.1u rs2_l=271u
.param rdr_l=270u rdc_l=50u rdg_l=50u
.param rdl_l=11.4u rdd_l=30.7u
.param ntail=20
.param nvar=12

.subckt equalizer RFIN RFOUT TAP8 TAP12 TRIM3 TRIM2 TRIM1 TRIM0 VCC VSS

* input match
XCIN RFIN n1 cap_cmim w={cin_side} l={cin_side} m=2
XLCH n1 byp VSS inductor2 w={lch_w} s={lch_s} d={lch_d} nr_r={lch_n}
XLB n1 b1 VSS inductor2 w={lb_w} s={lb_s} d={lb_d} nr_r={lb_n}
XCBYP byp VSS cap_cmim w={byp_side} l={byp_side} m=4
XRB byp bias VSS rppd w=1u l={rb_l}

* cascode
XQ1A c1 b1 e1 VSS npn13G2 Nx={q1_nx}
XQ1B c1 b1 e1 VSS npn13G2 Nx={q1_nx}
XLE e1 VSS VSS inductor2 w={le_w} s={le_s} d={le_d} nr_r={le_n}
XQ2 x b2 c1 VSS npn13G2 Nx={q2_nx}

* slope trim: the ota holds Q2's emitter at the code's voltage through Q2's base
XRRA VCC tref VSS rppd w=1u l={rra_l}
XRRB tref VSS VSS rppd w=1u l={rrb_l}
XCREF tref VSS cap_cmim w={byp_side} l={byp_side} m=2
XRS1 c1 sns VSS rppd w=1u l={rs1_l}
XRS2 sns VSS VSS rppd w=1u l={rs2_l}

* dac chain, self-biased cascode and isolator gate
XRDR VCC dvg VSS rppd w=1u l={rdr_l}
XRDG dvg dvb VSS rppd w=1u l={rdg_l}
XRDC dvb din VSS rppd w=1u l={rdc_l}

* dac mirror 2:1:2:4:8, w 4 l 2, cascoded
XMD1 dm0 din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XCD1 din dvb dm0 VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XMD2 dm1 din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XCD2 do1 dvb dm1 VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XMD3 dm2 din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XCD3 do2 dvb dm2 VSS sg13_lv_nmos w=4u l=2u ng=1 m=2
XMD4 dm3 din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=4
XCD4 do3 dvb dm3 VSS sg13_lv_nmos w=4u l=2u ng=1 m=4
XMD5 dm4 din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=8
XCD5 do4 dvb dm4 VSS sg13_lv_nmos w=4u l=2u ng=1 m=8
XDM1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XDM2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XDC1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
XDC2 VSS VSS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1

* bit switches, isolator
XS0 dq TRIM0 do1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS1 dq TRIM1 do2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS2 dq TRIM2 do3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XS3 dq TRIM3 do4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XISO sns dvg dq VSS sg13_lv_nmos w=10u l=0.5u ng=2 m=1

* ota: nmos pair, drain resistors, pmos mirror load
XMT tail din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m={ntail}
XMA oa tref tail VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMB ob sns tail VSS sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XRDL og oa VSS rppd w=1u l={rdl_l}
XRDD b2 ob VSS rppd w=1u l={rdd_l}
XML og og VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMR b2 og VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=1 rfmode=1
XCB2 b2 VSS cap_cmim w={byp_side} l={byp_side} m=4

* slope trim varactor bank, inversion mode
XMV x b2 x vcore sg13_lv_pmos w=20u l=0.13u ng=10 m={nvar} rfmode=1

* output network
XLM x vcore VSS inductor2 w={lm_w} s={lm_s} d={lm_d} nr_r={lm_n}
XRM x vcore VSS rppd w={rm_w} l={rm_l} m={rm_n}
XCM x RFOUT cap_cmim w={cm_side} l={cm_side} m=2
XRF RFOUT nf VSS rppd w={rf_w} l={rf_l} m={rf_n}
XLF nf nfc VSS inductor2 w={lf_w} s={lf_s} d={lf_d} nr_r={lf_n}
XCF nfc VSS cap_cmim w={cf_side} l={cf_side} m=2
XRSH RFOUT VSS VSS rppd w=1u l={rsh_l}

* detector taps
XCT8 RFOUT TAP8 cap_cmim w={tap_side} l={tap_side} m=2
XCT12 RFOUT TAP12 cap_cmim w={tap_side} l={tap_side} m=2

* bias loop: the core current's drop on R_SEN held at the drop of R_T1 by a
* common-gate pmos comparator; M_O drives Q1's base through R_B
* sense resistor, core bypass
XRSEN VCC vcore VSS rppd w=20u l=4u m={rsen_n}
XCCORE vcore VSS cap_cmim w={byp_side} l={byp_side} m={ccore_n}

* reference divider
XRT1 VCC vrefh VSS rppd w=10u l={rt1_l}
XRT2 vrefh VSS VSS rppd w=2u l={rt2_l}

* comparator, sinks in dac units, drain resistors
XMPA lgp lgp vcore VCC sg13_lv_pmos w=20u l=2u ng=4 m=2
XMPB lob lgp vrefh VCC sg13_lv_pmos w=20u l=2u ng=4 m=2
XRDA lgp lna VSS rppd w=1u l={rdx_l}
XRDB lob lnb VSS rppd w=1u l={rdx_l}
XMNA lna din VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=4
XMNB lnb din VSS VSS sg13_lv_nmos w=4u l=8u ng=1 m=4

* output stage, miller capacitor, pull-down
XMO lod lob VCC VCC sg13_lv_pmos w=40u l=0.5u ng=8 m=2
XCC lod lob cap_cmim w={cc_side} l={cc_side} m=2
XRDO lod bias VSS rppd w=1u l={rdo_l}
XMPD bias din VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=10

* supply bypass
XCVCC VCC VSS cap_cmim w={byp_side} l={byp_side} m=4

.ends equalizer
