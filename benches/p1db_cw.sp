equalizer output at 12 GHz after a long hold at one level
* one transient at code 8 from rest, a 50 ohm source into RFIN and 50 ohm on RFOUT, held np periods so that the
* bias loop settles (its unity-gain frequency is 0.7 to 5 MHz, a time constant of 400 to 2,700 periods);
* the fundamental of the last 4 periods and of 4 periods 400 earlier, and the supply current over each
* window, show how far the level had settled; run at several levels with signoff sim --at lev=...

.option method=gear
.param f0=12e9 per={1/f0}
.param lev=-30 np=4000
* the level and the hold in periods, read by the control block
Vlev lev 0 {lev}
Rlev lev 0 1k
Vnp np 0 {np}
Rnp np 0 1k

Vsupply vcc 0 {vdd}
* emf amplitude sqrt(8 * 50 ohm * P_av)
Bemf src 0 V = sqrt(0.4*pow(10, {lev}/10))*sin(2*pi*f0*time)
Rs src rfin 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer
Rload rfout 0 50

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

* quadrature products of the output
Bc c 0 V = v(rfout)*cos(2*pi*f0*time)
Bs s 0 V = v(rfout)*sin(2*pi*f0*time)

.control
let per = 1/12e9
let h = per/64
let np = @vnp[dc]
let tstop = np*per
let t1 = (np - 4)*per
let t3 = (np - 400)*per
let t4 = (np - 396)*per
save v(c) v(s) i(vsupply)
tran $&h $&tstop 0 $&h
meas tran ci integ v(c) from=$&t1 to=$&tstop
meas tran si integ v(s) from=$&t1 to=$&tstop
meas tran ce integ v(c) from=$&t3 to=$&t4
meas tran se integ v(s) from=$&t3 to=$&t4
meas tran isup avg i(vsupply) from=$&t1 to=$&tstop
meas tran isupe avg i(vsupply) from=$&t3 to=$&t4
let pout_dbm = 10*log10(((2*ci/(4*per))^2 + (2*si/(4*per))^2)/100/1e-3)
let pout_early_dbm = 10*log10(((2*ce/(4*per))^2 + (2*se/(4*per))^2)/100/1e-3)
let gain_db = pout_dbm - @vlev[dc]
let ivcc_ma = -1000*isup
let ivcc_early_ma = -1000*isupe
print gain_db pout_dbm pout_early_dbm ivcc_ma ivcc_early_ma
.endc

.end
