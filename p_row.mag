magic
tech sky130A
magscale 1 2
timestamp 1798084102
<< checkpaint >>
rect -1360 1517 1360 1548
rect -2005 1433 2005 1517
rect -2051 1429 2051 1433
rect -2063 -1491 2063 1429
rect -2051 -1495 2051 -1491
rect -2005 -1517 2005 -1495
<< nmos >>
rect -745 -231 -545 169
rect -487 -231 -287 169
rect -229 -231 -29 169
rect 29 -231 229 169
rect 287 -231 487 169
rect 545 -231 745 169
<< ndiff >>
rect -803 157 -745 169
rect -803 -219 -791 157
rect -757 -219 -745 157
rect -803 -231 -745 -219
rect -545 157 -487 169
rect -545 -219 -533 157
rect -499 -219 -487 157
rect -545 -231 -487 -219
rect -287 157 -229 169
rect -287 -219 -275 157
rect -241 -219 -229 157
rect -287 -231 -229 -219
rect -29 157 29 169
rect -29 -219 -17 157
rect 17 -219 29 157
rect -29 -231 29 -219
rect 229 157 287 169
rect 229 -219 241 157
rect 275 -219 287 157
rect 229 -231 287 -219
rect 487 157 545 169
rect 487 -219 499 157
rect 533 -219 545 157
rect 487 -231 545 -219
rect 745 157 803 169
rect 745 -219 757 157
rect 791 -219 803 157
rect 745 -231 803 -219
<< ndiffc >>
rect -791 -219 -757 157
rect -533 -219 -499 157
rect -275 -219 -241 157
rect -17 -219 17 157
rect 241 -219 275 157
rect 499 -219 533 157
rect 757 -219 791 157
<< poly >>
rect -745 241 -545 257
rect -745 207 -729 241
rect -561 207 -545 241
rect -745 169 -545 207
rect -487 241 -287 257
rect -487 207 -471 241
rect -303 207 -287 241
rect -487 169 -287 207
rect -229 241 -29 257
rect -229 207 -213 241
rect -45 207 -29 241
rect -229 169 -29 207
rect 29 241 229 257
rect 29 207 45 241
rect 213 207 229 241
rect 29 169 229 207
rect 287 241 487 257
rect 287 207 303 241
rect 471 207 487 241
rect 287 169 487 207
rect 545 241 745 257
rect 545 207 561 241
rect 729 207 745 241
rect 545 169 745 207
rect -745 -257 -545 -231
rect -487 -257 -287 -231
rect -229 -257 -29 -231
rect 29 -257 229 -231
rect 287 -257 487 -231
rect 545 -257 745 -231
<< polycont >>
rect -729 207 -561 241
rect -471 207 -303 241
rect -213 207 -45 241
rect 45 207 213 241
rect 303 207 471 241
rect 561 207 729 241
<< locali >>
rect -745 207 -729 241
rect -561 207 -545 241
rect -487 207 -471 241
rect -303 207 -287 241
rect -229 207 -213 241
rect -45 207 -29 241
rect 29 207 45 241
rect 213 207 229 241
rect 287 207 303 241
rect 471 207 487 241
rect 545 207 561 241
rect 729 207 745 241
rect -791 157 -757 173
rect -791 -235 -757 -219
rect -533 157 -499 173
rect -533 -235 -499 -219
rect -275 157 -241 173
rect -275 -235 -241 -219
rect -17 157 17 173
rect -17 -235 17 -219
rect 241 157 275 173
rect 241 -235 275 -219
rect 499 157 533 173
rect 499 -235 533 -219
rect 757 157 791 173
rect 757 -235 791 -219
<< viali >>
rect -729 207 -561 241
rect -471 207 -303 241
rect -213 207 -45 241
rect 45 207 213 241
rect 303 207 471 241
rect 561 207 729 241
rect -791 -219 -757 157
rect -533 -219 -499 157
rect -275 -219 -241 157
rect -17 -219 17 157
rect 241 -219 275 157
rect 499 -219 533 157
rect 757 -219 791 157
<< metal1 >>
rect -741 241 -549 247
rect -741 207 -729 241
rect -561 207 -549 241
rect -741 201 -549 207
rect -483 241 -291 247
rect -483 207 -471 241
rect -303 207 -291 241
rect -483 201 -291 207
rect -225 241 -33 247
rect -225 207 -213 241
rect -45 207 -33 241
rect -225 201 -33 207
rect 33 241 225 247
rect 33 207 45 241
rect 213 207 225 241
rect 33 201 225 207
rect 291 241 483 247
rect 291 207 303 241
rect 471 207 483 241
rect 291 201 483 207
rect 549 241 741 247
rect 549 207 561 241
rect 729 207 741 241
rect 549 201 741 207
rect -797 157 -751 169
rect -797 -219 -791 157
rect -757 -219 -751 157
rect -797 -231 -751 -219
rect -539 157 -493 169
rect -539 -219 -533 157
rect -499 -219 -493 157
rect -539 -231 -493 -219
rect -281 157 -235 169
rect -281 -219 -275 157
rect -241 -219 -235 157
rect -281 -231 -235 -219
rect -23 157 23 169
rect -23 -219 -17 157
rect 17 -219 23 157
rect -23 -231 23 -219
rect 235 157 281 169
rect 235 -219 241 157
rect 275 -219 281 157
rect 235 -231 281 -219
rect 493 157 539 169
rect 493 -219 499 157
rect 533 -219 539 157
rect 493 -231 539 -219
rect 751 157 797 169
rect 751 -219 757 157
rect 791 -219 797 157
rect 751 -231 797 -219
<< end >>
