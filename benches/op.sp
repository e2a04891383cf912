equalizer operating point
* supply current at vdd, Q1's collector current against the design value held in the cell's parameters,
* and the node voltages of the operating point table

Vsupply vcc 0 {vdd}
Rin rfin 0 50
Rout rfout 0 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer
Vdesign design 0 {ic1_design}

* trim code 8 at 1.2 V levels
Vtrim3 trim3 0 1.2
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* detector load
Ctap8 tap8 0 13.5f
Rtap8 tap8 0 1meg
Ctap12 tap12 0 13.5f
Rtap12 tap12 0 1meg

.control
op
let ivcc_ma = -1000*i(vsupply)
let ic1_ma = 1000*(@q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic])
let ic1_error_pct = 100*(ic1_ma/(1000*v(design)) - 1)
print ivcc_ma ic1_ma ic1_error_pct
let vce1_v = v(xdut.c1) - v(xdut.e1)
let vce2_v = v(xdut.x) - v(xdut.c1)
let vb2_v = v(xdut.b2)
let vbias_v = v(xdut.bias)
let vbe1_v = v(xdut.b1) - v(xdut.e1)
print vce1_v vce2_v vb2_v vbias_v vbe1_v
.endc

.end
