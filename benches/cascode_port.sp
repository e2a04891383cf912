cascode output port at the planned bias
* norton equivalent of the core at node X for the output network study:
* short-circuit current at X per volt of source emf, admittance of Q2's collector,
* and admittance of the ten-unit trim varactor bank at the code-8 bias.
* input passives are ideal at Q = 10, as in the architecture's probes; this is a study deck.

.param qind=10 fq=10e9 iref=0.58m vb2=2.0
.param rch={6.283185307*fq*0.92n/qind} rlb={6.283185307*fq*0.43n/qind}

Vcc vcc 0 {vdd}

* input: double-tuned match, Q1 as two Nx = 10 devices
Vs src 0 dc 0 ac 1
Rs src rfin 50
Cin rfin n1 0.41p
Lch n1 nch 0.92n
Rch nch bias {rch}
Lb n1 nb 0.43n
Rlb nb b1 {rlb}
XQ1a c1 b1 e1 0 npn13G2 Nx=10
XQ1b c1 b1 e1 0 npn13G2 Nx=10
Le e1 0 40p

* bias: Nx = 1 reference at 1:20, bypassed
Iref vcc ref {iref}
Xref ref ref 0 0 npn13G2 Nx=1
Rref ref bias 1
Cbias bias 0 100p

* cascode, collector held at VCC by Vx
Vb2 b2 0 {vb2}
XQ2 x b2 c1 0 npn13G2 Nx=10
Vx vcc x dc 0 ac 0

* trim varactor bank alone, drain and source at VCC, gate at the cascode base
Vbank vcc xv dc 0 ac 0
Vgate gate 0 {vb2}
XMbank xv gate xv vcc sg13_lv_pmos w=20u l=0.13u ng=10 m=10 rfmode=1

.control
set wr_singlescale
set wr_vecnames
op
let ic1_ma = 1000*(@q.xq1a.qnpn13g2[ic] + @q.xq1b.qnpn13g2[ic])
let vce1_v = v(c1) - v(e1)
let vce2_v = v(x) - v(c1)
print ic1_ma vce1_v vce2_v

ac lin 400 0.1e9 40e9
let gm = -i(vx)
let zin = v(rfin)/(-i(vs))
let s11 = (zin - 50)/(zin + 50)
let gm_re = real(gm)
let gm_im = imag(gm)
let s11_re = real(s11)
let s11_im = imag(s11)
wrdata gm.dat gm_re gm_im s11_re s11_im

alter vs ac = 0
alter vx ac = 1
alter vbank ac = 1
ac lin 400 0.1e9 40e9
let yq2 = -i(vx)
let ybank = -i(vbank)
let yq2_re = real(yq2)
let yq2_im = imag(yq2)
let ybank_re = real(ybank)
let ybank_im = imag(ybank)
wrdata port.dat yq2_re yq2_im ybank_re ybank_im
.endc

.end
