wascol zero-current lag: a dark row after a lit frame against one after a dark frame
.include lag.inc

* column a at full scale (20 nA) through frame 0, column b dark; both dark after
bvtest_a vtest_a_src 0 v = v(vtest_bias)*v(first_frame)
vvtest_b vtest_b_src 0 0
.end
