* Column switch resistance at VCM
* Small transmission gate (nfet 0.42/0.15, pfet 0.84/0.15) and a low-
* threshold one (nfet_01v8_lvt 0.42/0.15, pfet_01v8_lvt 0.84/0.35) with
* both sides at VCM = VDD/2, gates fully driven. Run by run.sh at each
* corner of the table.
.include corner.inc

.param vdd=1.62
Vsupply vdd 0 {vdd}
Vleft left 0 {vdd/2}
Vright right_tg 0 {vdd/2 + 0.01}
Vright_lvt right_lvt 0 {vdd/2 + 0.01}

* standard devices
Xn_tg left vdd right_tg 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
Xp_tg left 0 right_tg vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* low-threshold devices
Xn_lvt left vdd right_lvt 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
Xp_lvt left 0 right_lvt vdd sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35

.control
op
let r_tg_kohm = 0.01 / abs(i(vright)) / 1000
let r_lvt_kohm = 0.01 / abs(i(vright_lvt)) / 1000
print r_tg_kohm r_lvt_kohm
.endc
.end
