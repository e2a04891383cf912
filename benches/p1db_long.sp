equalizer 1 dB compression at 12 GHz, long sweep
* one transient at code 8, a 50 ohm source into RFIN and 50 ohm on RFOUT, the emf stepped through fixed available
* powers at zero crossings so that the bias carries over, as in a CW power sweep; the last 4 periods of each level
* give the output fundamental, written with the available power to p1db_sweep.txt for the post step
* Q1's base bias follows the rectified drive through R_B and C_BYP in about 40 periods, so a level from -16 dBm up
* holds 100 periods; at tt that reads 0.04 dB above a 200-period sweep
* trap stops on 'timestep too small' when a level of -1 to +5 dBm starts from rest, so gear is used

.option method=gear
.param f0=12e9 per={1/f0}

Vsupply vcc 0 {vdd}

* available power in dBm: -30 to -28 for the small-signal gain, -24, -20, then 1 dB steps from -16 to -2 dBm
* (at ff_bbb_m40 and ff_wwb_m40 the transient stops on 'timestep too small' in Q1 at 0 and +2 dBm)
* a line a level: its window's start and end in periods, then the next level 1 ps later
Vlev lev 0 pwl(
+ 0 -30
+ {12*per} -30 {16*per} -30 {16*per+1p} -29
+ {28*per} -29 {32*per} -29 {32*per+1p} -28
+ {44*per} -28 {48*per} -28 {48*per+1p} -24
+ {84*per} -24 {88*per} -24 {88*per+1p} -20
+ {124*per} -20 {128*per} -20 {128*per+1p} -16
+ {224*per} -16 {228*per} -16 {228*per+1p} -15
+ {324*per} -15 {328*per} -15 {328*per+1p} -14
+ {424*per} -14 {428*per} -14 {428*per+1p} -13
+ {524*per} -13 {528*per} -13 {528*per+1p} -12
+ {624*per} -12 {628*per} -12 {628*per+1p} -11
+ {724*per} -11 {728*per} -11 {728*per+1p} -10
+ {824*per} -10 {828*per} -10 {828*per+1p} -9
+ {924*per} -9 {928*per} -9 {928*per+1p} -8
+ {1024*per} -8 {1028*per} -8 {1028*per+1p} -7
+ {1124*per} -7 {1128*per} -7 {1128*per+1p} -6
+ {1224*per} -6 {1228*per} -6 {1228*per+1p} -5
+ {1324*per} -5 {1328*per} -5 {1328*per+1p} -4
+ {1424*per} -4 {1428*per} -4 {1428*per+1p} -3
+ {1524*per} -3 {1528*per} -3 {1528*per+1p} -2
+ {1624*per} -2 {1628*per} -2)
* emf amplitude sqrt(8 * 50 ohm * P_av)
Bemf src 0 V = sqrt(0.4*pow(10, v(lev)/10))*sin(2*pi*f0*time)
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

.control
* the ends of the levels in periods, as in Vlev
compose ends values 16 32 48 88 128 228 328 428 528 628 728 828 928 1028 1128 1228 1328 1428 1528 1628
let per = 1/12e9
let nmeas = 4
let h = per/64
let tol = h/100
save v(rfout) v(lev)
* one period past the last level, so that its window's end is a corner of Vlev's like the others
let tstop = (ends[length(ends)-1] + 1)*per
tran $&h $&tstop 0 $&h
* trapezoids between the simulator's points: the window's ends are Vlev's corners, so points of the run (to
* within rounding); a piece on the 1 ps step after a window, which ngspice may cut into fs pieces, is left out
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
let vo = v(rfout)
let lv = v(lev)
let wa = 2*pi*12e9*ta
let wb = 2*pi*12e9*tb
let ca = (vo[0,n-2]*cos(wa) + vo[1,n-1]*cos(wb))/2*dt
let sa = (vo[0,n-2]*sin(wa) + vo[1,n-1]*sin(wb))/2*dt
let la = lv[0,n-2]
let lb = lv[1,n-1]
echo "# pav_dbm pout_dbm" > p1db_sweep.txt
let k = 0
while k < length(ends)
  let lo = (ends[k] - nmeas)*per
  let hi = ends[k]*per
  let m = (ta ge lo - tol)*(tb le hi + tol)*(abs(lb - la) lt 1e-6)
  let span = (n-1)*mean(m*dt)
  let a = 2*(n-1)*mean(m*ca)/span
  let b = 2*(n-1)*mean(m*sa)/span
  let pout_dbm = 10*log10((a^2 + b^2)/(2*50)/1e-3)
  let pav_dbm = vecmax(m*la - 1e3*(1 - m))
  let wanted = hi - lo
  if abs(span - wanted) > tol
    echo "error: the window of level $&k spans $&span s, not $&wanted s"
  end
  if pav_dbm - vecmin(m*la + 1e3*(1 - m)) > 1e-6
    echo "error: the window of level $&k straddles a step"
  end
  echo $&pav_dbm $&pout_dbm >> p1db_sweep.txt
  let k = k + 1
end
.endc

.end
