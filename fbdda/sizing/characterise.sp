* FBDDA device characterisation
.include corner.inc
.include role.inc

* Sources in magnitudes: pol turns them round for a pfet, whose source
* and body sit at 0 V with the gate and drain below it.
Vgs gs 0 0 ac 1
Vds ds 0 {vds_bias}
Vsb sb 0 {vsb}
Bgate gx 0 V={pol}*V(gs)
Bdrain dx 0 V={pol}*V(ds)
Bbody b 0 V={-pol}*V(sb)
Vgate gx g 0
Vmeas dx d 0
Hout out 0 Vmeas 1

* values that the control block reads
Vtarget target 0 {id}
Vpolarity polarity 0 {pol}

.control
op
let itarget = v(target)
let polarity = v(polarity)
set itarget = "$&itarget"
set polarity = "$&polarity"

* drain current over VGS and VDS
dc Vgs -0.4 2 2m Vds 0.025 2 0.025
let idrain = $polarity * i(vmeas)
wrdata grid.data idrain v(ds)

* gate bias for the target current at vds_bias
dc Vgs -0.4 2 1m
let idrain = $polarity * i(vmeas)
meas dc vgs_bias find v(gs) when idrain=$itarget
set vgs_bias = "$&vgs_bias"
alter Vgs dc = $vgs_bias
op
let id_bias = $polarity * i(vmeas)
echo "id_bias = $&id_bias"

* gate capacitance at the bias
ac lin 1 100k 100k
let cgg_bias = abs(imag(i(vgate))) / (2 * pi * 100e3)
echo "cgg_bias = $&cgg_bias"

* gate-referred noise at the bias
noise v(out) Vgs dec 10 1 10meg
setplot previous
wrdata noise.data inoise_spectrum

* gate capacitance in strong inversion at VDS = 0, for Cox
alter Vgs dc = 1.8
alter Vds dc = 0
ac lin 1 100k 100k
let cgg_on = abs(imag(i(vgate))) / (2 * pi * 100e3)
echo "cgg_on = $&cgg_on"
quit
.endc
.end
