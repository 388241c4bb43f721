wascol lag after overload: a 10 nA row after an overloaded frame against one after a 10 nA frame
.include lag.inc

* Half-scale gate from a second replica like the first, fed 10 nA
itest_half vdd_src vtest_half 10n
xmtest_half vtest_half vtest_half 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvtest_half vtest_half 0 1u

* column a with its gate at 1.0 V through frame 0, column b at 10 nA; both at 10 nA after
bvtest_a vtest_a_src 0 v = v(first_frame) + (1 - v(first_frame))*v(vtest_half)
bvtest_b vtest_b_src 0 v = v(vtest_half)
.end
