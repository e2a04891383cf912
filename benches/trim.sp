equalizer slope over the trim codes
* the sp bench's ports and loads, sp at 8, 10 and 12 GHz at each code 0 to 15 in one run, one Touchstone file a
* code for the trim post step, which reads 8 and 12 GHz ('sp lin 2' writes only its first point in ngspice 45)
* each detector tap carries half of the 27 fF detector budget, with 1 Mohm as the DC path a biased detector input gives

Vsupply vcc 0 {vdd}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer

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
let code = 0
while code < 16
  alter vtrim0 dc = 1.2*(code - 2*floor(code/2))
  alter vtrim1 dc = 1.2*(floor(code/2) - 2*floor(code/4))
  alter vtrim2 dc = 1.2*(floor(code/4) - 2*floor(code/8))
  alter vtrim3 dc = 1.2*floor(code/8)
  set tag = $&code
  sp lin 3 8e9 12e9
  let Rbase = 50
  wrs2p equalizer_code{$tag}.s2p
  let code = code + 1
end
.endc

.end
