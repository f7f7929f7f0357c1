* FBDDA passive characterisation
.include corner.inc
.include passives.inc

.control
op
let r_rc = 1 / abs(i(vrc))
let r_rcm = 1 / abs(i(vrcm))
echo "r_rc = $&r_rc"
echo "r_rcm = $&r_rcm"
ac lin 1 1meg 1meg
let c_cc = abs(imag(i(vcc))) / (2 * pi * 1e6)
let c_ccm = abs(imag(i(vccm))) / (2 * pi * 1e6)
echo "c_cc = $&c_cc"
echo "c_ccm = $&c_ccm"
quit
.endc
.end
