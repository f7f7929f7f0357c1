* FBDDA device pair mismatch
.include corner.inc
.include pairs.inc

.control
op
print all
quit
.endc
.end
