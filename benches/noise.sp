equalizer noise figure
* 50 ohm source resistor in series with the ac source, noiseless 50 ohm load; the post step refers F to 290 K.
* inoise_spectrum is referred to the source emf, so its square over 4 k T 50 ohm is ngspice's F at the circuit's T

Vsupply vcc 0 {vdd}
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xdut rfin rfout tap8 tap12 trim3 trim2 trim1 trim0 vcc 0 equalizer
Rload rfout 0 50 noisy=0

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
noise v(rfout) vs lin 3 8e9 12e9
setplot noise1
let inoise_8g_v2hz = inoise_spectrum[0]^2
let inoise_10g_v2hz = inoise_spectrum[1]^2
let inoise_12g_v2hz = inoise_spectrum[2]^2
print inoise_8g_v2hz inoise_10g_v2hz inoise_12g_v2hz
.endc

.end
