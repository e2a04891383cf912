equalizer sizing trial, every analysis of one corner in one run
* 50 ohm ports on RFIN and RFOUT as in the sp bench; the port's own 50 ohm is noiseless in .noise, so the study adds
* the source's 4 k T 50 ohm before the noise bench's post step refers F to 290 K
* at code 8 the supply current and noise, then per code an op with the soa probes and an sp, then at code 8 again a
* 12 GHz transient from rest at the available power prow (dBm, the p1db row's level), whose last 4 of 104 periods
* give the output there (Q1's bias settles in about 40 periods)

.option method=gear
.param f0=12e9

Vsupply vcc 0 {vdd}
Vground vss 0 0
V1 rfin 0 dc 0 ac 1 sin(0 {sqrt(0.4*pow(10, prow/10))} {f0}) portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc vss equalizer

* trim bits at 1.2 V levels, set by the code loop
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* detector load
Ctap8 tap8 0 13.5f
Rtap8 tap8 0 1meg
Ctap12 tap12 0 13.5f
Rtap12 tap12 0 1meg

.control
* code 8
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 1.2
op
let ivcc_ma = -1000*i(vsupply)
print ivcc_ma
noise v(rfout) v1 lin 3 8e9 12e9
setplot noise1
let dut_8g_v2hz = inoise_spectrum[0]^2
let dut_10g_v2hz = inoise_spectrum[1]^2
let dut_12g_v2hz = inoise_spectrum[2]^2
print dut_8g_v2hz dut_10g_v2hz dut_12g_v2hz

* loop and transient figures live in the const plot, which every later plot reads
setplot const
let code = 0
while code < 16
  alter vtrim0 dc = 1.2*(code - 2*floor(code/2))
  alter vtrim1 dc = 1.2*(floor(code/2) - 2*floor(code/4))
  alter vtrim2 dc = 1.2*(floor(code/4) - 2*floor(code/8))
  alter vtrim3 dc = 1.2*floor(code/8)
  set tag = $&code
  op
  echo soa code $tag $curplot
* soa probes
  sp lin 400 0.1e9 40e9
  let Rbase = 50
  wrs2p equalizer_code{$tag}.s2p
  let code = code + 1
end

* code 8 again
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 1.2

* fundamental of the last 4 periods by trapezoids between the simulator's points
setplot const
let per = 1/12e9
let h = per/64
save v(rfout)
let tstop = 104*per
tran $&h $&tstop 0 $&h
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let dt = tb - ta
let vo = v(rfout)
let wa = 2*pi*12e9*ta
let wb = 2*pi*12e9*tb
let ca = (vo[0,n-2]*cos(wa) + vo[1,n-1]*cos(wb))/2*dt
let sa = (vo[0,n-2]*sin(wa) + vo[1,n-1]*sin(wb))/2*dt
let m = ta ge 100*per - h/100
let span = (n-1)*mean(m*dt)
let a = 2*(n-1)*mean(m*ca)/span
let b = 2*(n-1)*mean(m*sa)/span
let pout_row_dbm = 10*log10((a^2 + b^2)/(2*50)/1e-3)
print pout_row_dbm
.endc

.end
