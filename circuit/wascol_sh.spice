* wascol sample-and-hold: T-switch of two transmission gates onto a 1 pF MIM
.subckt wascol_sh in hold smp smp_b vref vdd vss

* The middle node is clamped to vref while holding, so the next row's reset
* step on in reaches hold only through a clamped node instead of straight
* across one switch's source and drain strips.

* input gate
XMN1 in smp mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low end
XMP1 in smp_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 5 kOhm up to 0.9 V at ss_cold

* hold gate
XMN2 mid smp hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, for little charge on hold
XMP2 mid smp_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* middle clamp
XMC mid smp_b vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ needs only to hold mid within the valid window

* Half-size dummies on the hold side take back the channel charge that the
* hold gate releases there, so the pedestal stays flat over the signal range.
XMND hold smp_b hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD hold smp hold vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* hold capacitor
XCS hold vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1.00 pF at tt
.ends wascol_sh
