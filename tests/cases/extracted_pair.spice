* Extracted-netlist case for the utilisation tests: one dummy (X1) with
* its terminals on pieces of S, a device split over a continuation line,
* a capacitor, and a second subcircuit.
.subckt case_pair D1 D2 G1 G2 S B
X0 D1__t1 G1__t0 S__t1 B__t1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 S__t6 S__t5 S__t6 B__t3 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0 ps=0 w=2 l=0.5
X2 D2__t0 G2__t1 S__t0 B__t0 sky130_fd_pr__nfet_01v8
+ ad=0.29 pd=2.29 as=0.29 ps=2.29 w=3 l=0.5
C0 D1 0 1.5f
Rw0 S S__t6 5.0
.ends
.subckt case_other A B
X0 A B B B sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
