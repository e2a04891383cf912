equalizer s-parameters
* 50 ohm ports on RFIN and RFOUT, sp from 0.1 to 40 GHz in 0.1 GHz steps, written as Touchstone for the post step.
* each detector tap carries half of the 27 fF detector budget, with 1 Mohm as the DC path a biased detector input gives

Vsupply vcc 0 {vdd}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout tap8 tap12 vcc 0 equalizer

* detector load
Ctap8 tap8 0 13.5f
Rtap8 tap8 0 1meg
Ctap12 tap12 0 13.5f
Rtap12 tap12 0 1meg

.control
sp lin 400 0.1e9 40e9
let Rbase = 50
wrs2p equalizer.s2p
.endc

.end
