inductor inductance, Q and self-resonance
* each inductor is driven at LA by a 1 V ac source, with LB and its ring at ground, so that Y11 = -i(source);
* L = Im(1/Y11)/omega and Q = Im(1/Y11)/Re(1/Y11) at 10 GHz, and the self-resonance is where Im(Y11) crosses zero

V1 in1 0 dc 0 ac 1
X1 in1 0 0 inductor_w6_s2p1_d80_n1
V2 in2 0 dc 0 ac 1
X2 in2 0 0 inductor_w6_s2p5_d80_n2
V3 in3 0 dc 0 ac 1
X3 in3 0 0 inductor_w8_s2p5_d100_n2
V4 in4 0 dc 0 ac 1
X4 in4 0 0 inductor_w4_s2p1_d80_n3
V5 in5 0 dc 0 ac 1
X5 in5 0 0 inductor_w6_s2p1_d40_n1
V6 in6 0 dc 0 ac 1
X6 in6 0 0 inductor_w6_s2p1_d124_n1
V7 in7 0 dc 0 ac 1
X7 in7 0 0 inductor_w6_s2p1_d130_n2
V8 in8 0 dc 0 ac 1
X8 in8 0 0 inductor_w6_s2p1_d140_n2
V9 in9 0 dc 0 ac 1
X9 in9 0 0 inductor_w6_s2p1_d123_n1
V10 in10 0 dc 0 ac 1
X10 in10 0 0 inductor_w6_s2p1_d132_n2
V11 in11 0 dc 0 ac 1
X11 in11 0 0 inductor_w6_s2p1_d145_n2

.control
ac lin 1 10g 10g
let z1 = -1/i(v1)
let inductor_w6_s2p1_d80_n1_l_nh = 1e9*imag(z1)/(2*pi*real(frequency))
let inductor_w6_s2p1_d80_n1_q = imag(z1)/real(z1)
print inductor_w6_s2p1_d80_n1_l_nh inductor_w6_s2p1_d80_n1_q
let z2 = -1/i(v2)
let inductor_w6_s2p5_d80_n2_l_nh = 1e9*imag(z2)/(2*pi*real(frequency))
let inductor_w6_s2p5_d80_n2_q = imag(z2)/real(z2)
print inductor_w6_s2p5_d80_n2_l_nh inductor_w6_s2p5_d80_n2_q
let z3 = -1/i(v3)
let inductor_w8_s2p5_d100_n2_l_nh = 1e9*imag(z3)/(2*pi*real(frequency))
let inductor_w8_s2p5_d100_n2_q = imag(z3)/real(z3)
print inductor_w8_s2p5_d100_n2_l_nh inductor_w8_s2p5_d100_n2_q
let z4 = -1/i(v4)
let inductor_w4_s2p1_d80_n3_l_nh = 1e9*imag(z4)/(2*pi*real(frequency))
let inductor_w4_s2p1_d80_n3_q = imag(z4)/real(z4)
print inductor_w4_s2p1_d80_n3_l_nh inductor_w4_s2p1_d80_n3_q
let z5 = -1/i(v5)
let inductor_w6_s2p1_d40_n1_l_nh = 1e9*imag(z5)/(2*pi*real(frequency))
let inductor_w6_s2p1_d40_n1_q = imag(z5)/real(z5)
print inductor_w6_s2p1_d40_n1_l_nh inductor_w6_s2p1_d40_n1_q
let z6 = -1/i(v6)
let inductor_w6_s2p1_d124_n1_l_nh = 1e9*imag(z6)/(2*pi*real(frequency))
let inductor_w6_s2p1_d124_n1_q = imag(z6)/real(z6)
print inductor_w6_s2p1_d124_n1_l_nh inductor_w6_s2p1_d124_n1_q
let z7 = -1/i(v7)
let inductor_w6_s2p1_d130_n2_l_nh = 1e9*imag(z7)/(2*pi*real(frequency))
let inductor_w6_s2p1_d130_n2_q = imag(z7)/real(z7)
print inductor_w6_s2p1_d130_n2_l_nh inductor_w6_s2p1_d130_n2_q
let z8 = -1/i(v8)
let inductor_w6_s2p1_d140_n2_l_nh = 1e9*imag(z8)/(2*pi*real(frequency))
let inductor_w6_s2p1_d140_n2_q = imag(z8)/real(z8)
print inductor_w6_s2p1_d140_n2_l_nh inductor_w6_s2p1_d140_n2_q
let z9 = -1/i(v9)
let inductor_w6_s2p1_d123_n1_l_nh = 1e9*imag(z9)/(2*pi*real(frequency))
let inductor_w6_s2p1_d123_n1_q = imag(z9)/real(z9)
print inductor_w6_s2p1_d123_n1_l_nh inductor_w6_s2p1_d123_n1_q
let z10 = -1/i(v10)
let inductor_w6_s2p1_d132_n2_l_nh = 1e9*imag(z10)/(2*pi*real(frequency))
let inductor_w6_s2p1_d132_n2_q = imag(z10)/real(z10)
print inductor_w6_s2p1_d132_n2_l_nh inductor_w6_s2p1_d132_n2_q
let z11 = -1/i(v11)
let inductor_w6_s2p1_d145_n2_l_nh = 1e9*imag(z11)/(2*pi*real(frequency))
let inductor_w6_s2p1_d145_n2_q = imag(z11)/real(z11)
print inductor_w6_s2p1_d145_n2_l_nh inductor_w6_s2p1_d145_n2_q

ac dec 200 1g 1t
let b1 = imag(-i(v1))
meas ac inductor_w6_s2p1_d80_n1_srf_hz when b1=0
let inductor_w6_s2p1_d80_n1_srf_ghz = inductor_w6_s2p1_d80_n1_srf_hz/1e9
print inductor_w6_s2p1_d80_n1_srf_ghz
let b2 = imag(-i(v2))
meas ac inductor_w6_s2p5_d80_n2_srf_hz when b2=0
let inductor_w6_s2p5_d80_n2_srf_ghz = inductor_w6_s2p5_d80_n2_srf_hz/1e9
print inductor_w6_s2p5_d80_n2_srf_ghz
let b3 = imag(-i(v3))
meas ac inductor_w8_s2p5_d100_n2_srf_hz when b3=0
let inductor_w8_s2p5_d100_n2_srf_ghz = inductor_w8_s2p5_d100_n2_srf_hz/1e9
print inductor_w8_s2p5_d100_n2_srf_ghz
let b4 = imag(-i(v4))
meas ac inductor_w4_s2p1_d80_n3_srf_hz when b4=0
let inductor_w4_s2p1_d80_n3_srf_ghz = inductor_w4_s2p1_d80_n3_srf_hz/1e9
print inductor_w4_s2p1_d80_n3_srf_ghz
let b5 = imag(-i(v5))
meas ac inductor_w6_s2p1_d40_n1_srf_hz when b5=0
let inductor_w6_s2p1_d40_n1_srf_ghz = inductor_w6_s2p1_d40_n1_srf_hz/1e9
print inductor_w6_s2p1_d40_n1_srf_ghz
let b6 = imag(-i(v6))
meas ac inductor_w6_s2p1_d124_n1_srf_hz when b6=0
let inductor_w6_s2p1_d124_n1_srf_ghz = inductor_w6_s2p1_d124_n1_srf_hz/1e9
print inductor_w6_s2p1_d124_n1_srf_ghz
let b7 = imag(-i(v7))
meas ac inductor_w6_s2p1_d130_n2_srf_hz when b7=0
let inductor_w6_s2p1_d130_n2_srf_ghz = inductor_w6_s2p1_d130_n2_srf_hz/1e9
print inductor_w6_s2p1_d130_n2_srf_ghz
let b8 = imag(-i(v8))
meas ac inductor_w6_s2p1_d140_n2_srf_hz when b8=0
let inductor_w6_s2p1_d140_n2_srf_ghz = inductor_w6_s2p1_d140_n2_srf_hz/1e9
print inductor_w6_s2p1_d140_n2_srf_ghz
let b9 = imag(-i(v9))
meas ac inductor_w6_s2p1_d123_n1_srf_hz when b9=0
let inductor_w6_s2p1_d123_n1_srf_ghz = inductor_w6_s2p1_d123_n1_srf_hz/1e9
print inductor_w6_s2p1_d123_n1_srf_ghz
let b10 = imag(-i(v10))
meas ac inductor_w6_s2p1_d132_n2_srf_hz when b10=0
let inductor_w6_s2p1_d132_n2_srf_ghz = inductor_w6_s2p1_d132_n2_srf_hz/1e9
print inductor_w6_s2p1_d132_n2_srf_ghz
let b11 = imag(-i(v11))
meas ac inductor_w6_s2p1_d145_n2_srf_hz when b11=0
let inductor_w6_s2p1_d145_n2_srf_ghz = inductor_w6_s2p1_d145_n2_srf_hz/1e9
print inductor_w6_s2p1_d145_n2_srf_ghz
.endc

.end
