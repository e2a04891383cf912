cmim array capacitance
* each top plate is driven with 1 V ac at 1 MHz against its MINUS, which a 0 V source holds at ground, and the
* current in that source gives the capacitance, so the ring and the dummies on VSS stay out of the figure
* the split's halves are measured in turn on one instance, the other half grounded, so that a mismatch sample
* gives both halves of one drawn pair

* the dummies' top plates float, and the operating point needs a path to ground for them
.option rshunt=1e12

Vsingle plus_s 0 dc 0 ac 1
Vsingle_minus minus_s 0 0
Xsingle plus_s minus_s 0 cmim_array_3x3_w4p4_l4p4

Vsplit_a plus_a 0 dc 0 ac 1
Vsplit_b plus_b 0 dc 0 ac 0
Vsplit_minus minus_p 0 0
Xsplit plus_a plus_b minus_p 0 cmim_array_4x4_w6p5_l6p5_s8_8

.control
ac lin 1 1meg 1meg
let cmim_array_3x3_w4p4_l4p4_plus_ff = 1e15*imag(i(vsingle_minus))/(2*pi*real(frequency))
let cmim_array_4x4_w6p5_l6p5_s8_8_plusa_ff = 1e15*imag(i(vsplit_minus))/(2*pi*real(frequency))
print cmim_array_3x3_w4p4_l4p4_plus_ff cmim_array_4x4_w6p5_l6p5_s8_8_plusa_ff

alter vsplit_a acmag=0
alter vsplit_b acmag=1
ac lin 1 1meg 1meg
let cmim_array_4x4_w6p5_l6p5_s8_8_plusb_ff = 1e15*imag(i(vsplit_minus))/(2*pi*real(frequency))
let cmim_array_4x4_w6p5_l6p5_s8_8_ratio_pct = 100*(ac1.cmim_array_4x4_w6p5_l6p5_s8_8_plusa_ff/cmim_array_4x4_w6p5_l6p5_s8_8_plusb_ff - 1)
print cmim_array_4x4_w6p5_l6p5_s8_8_plusb_ff cmim_array_4x4_w6p5_l6p5_s8_8_ratio_pct
.endc

.end
