* Gate bias of the pixel's test transistor: a diode-connected replica of Mtest,
* same W and L, fed an ideal 20 nA, so the bias tracks each corner.
itest_ref vdd_src vtest_bias 20n
xmtest_replica vtest_bias vtest_bias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The line is decoupled, as a tester's bias line would be. At 20 nA the
* replica's node is about a megaohm, so det's fall at each reset release,
* coupled through the test transistor's drain, would move the gate for
* microseconds, and its own noise would reach the gate.
cvtest_bias vtest_bias 0 1u
