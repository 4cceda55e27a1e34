* Extracted netlist written for tests/test_pin_compare.py, hand-written values
.subckt emprow_rowdec6 a0 a1 a2 a3 a4 a5 a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 vdd vss
C0 a0 vss 0.6f
C1 a0__label1xt0 vss 0.3f
C2 a1 vss 0.6f
C3 a1__label1xt0 vss 0.3f
C4 a2 vss 0.6f
C5 a2__label1xt0 vss 0.3f
C6 a3 vss 0.6f
C7 a3__label1xt0 vss 0.3f
C8 a4 vss 0.6f
C9 a4__label1xt0 vss 0.3f
C10 a5 vss 0.6f
C11 a5__label1xt0 vss 0.3f
C12 a_b0 vss 0.6f
C13 a_b0__label1xt0 vss 0.3f
C14 a_b1 vss 0.6f
C15 a_b1__label1xt0 vss 0.3f
C16 a_b2 vss 0.6f
C17 a_b2__label1xt0 vss 0.3f
C18 a_b3 vss 0.6f
C19 a_b3__label1xt0 vss 0.3f
C20 a_b4 vss 0.6f
C21 a_b4__label1xt0 vss 0.3f
C22 a_b5 vss 0.6f
C23 a_b5__label1xt0 vss 0.3f
Cw0 a0__label1xt0 a_b0 1e-16
Cw1 a1__label1xt0 a_b1 1e-16
Cw2 a2__label1xt0 a_b2 1e-16
Cw3 a3__label1xt0 a_b3 1e-16
Cw4 a4__label1xt0 a_b4 1e-16
Cw5 a5__label1xt0 a_b5 1e-16
R0 a0 a0__label1xt0 1.5
.ends
