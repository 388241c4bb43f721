wascol buffer loop gain, 5 pF load
.include ../circuit/wascol_buffer.spice

* wascol_buffer ties its inverting gate to out inside the block. This copy
* brings that gate out as inn and must match the cell line for line otherwise.
* copy_mismatch compares the two, closed loop, over frequency.
.subckt wascol_buffer_open in inn out ibias vdd vss
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM2 pcg ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM3 ncg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XNCD ncg ncg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCD pcg pcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMI2 s2 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XNS1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNS2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNC1 pmir ncg s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2 o1 ncg s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC1 pmir pcg a1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPC2 o1 pcg a2 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM1 a1 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM2 a2 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XN2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
XCC o1 out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMI1 s1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
.ends

vsup vdd 0 {vdd}
vin src 0 0.3

* Loop broken at the inverting gate of two copies, one with series voltage
* injection and one with shunt current injection (Middlebrook), in one run.
iba vdd iba 10u
xa ina inna outa iba vdd 0 wascol_buffer_open
ra src ina 2k
cha ina 0 1p
cla outa 0 5p
vinja inna outa dc 0 ac 1

ibb vdd ibb 10u
xb inb innb outb ibb vdd 0 wascol_buffer_open
rb src inb 2k
chb inb 0 1p
clb outb 0 5p
vinjb innb outb dc 0 ac 0
iinjb 0 outb dc 0 ac 1

* copy with its loop closed against the cell, driven together
vstep srcc src dc 0 ac 1
ibc vdd ibc 10u
xc inc innc outc ibc vdd 0 wascol_buffer_open
vtie innc outc 0
ibd vdd ibd 10u
xd inc outd ibd vdd 0 wascol_buffer
rc srcc inc 2k
chc inc 0 1p
clc outc 0 5p
cld outd 0 5p

.control
save v(outa) v(inna) i(vinjb) v(outc) v(outd)
let pm_worst = 180
let ugf_worst = 0
let copy_worst = 0
foreach ib 7u 14u 10u
  alter iba dc = $ib
  alter ibb dc = $ib
  alter ibc dc = $ib
  alter ibd dc = $ib
  foreach level 0.3 0.8
    alter vin dc = $level
    ac dec 40 1 1g

    * Tv from the voltage run, Ti as the current into the driving side over
    * the current into the gate, combined as (Tv Ti - 1) / (Tv + Ti + 2)
    let tv = -v(outa) / v(inna)
    let ti = (1 + i(vinjb)) / (-i(vinjb))
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let gain = mag(tloop)
    let phase = 180 / pi * cph(tloop)
    meas ac ugf when gain=1 fall=1
    meas ac phase_ugf find phase at=ugf
    meas ac gain_low find gain at=10
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    let a0_db = 20 * log10(gain_low)
    echo "bias $ib input $level: pm $&pm deg, ugf $&ugf_mhz MHz, gain $&a0_db dB at 10 Hz"
    if pm < pm_worst
      let pm_worst = pm
      let ugf_worst = ugf_mhz
    end
    let diff = vecmax(mag(v(outc) - v(outd)))
    if diff > copy_worst
      let copy_worst = diff
    end
  end
end
echo "pm_buffer_deg = $&pm_worst"
echo "ugf_buffer_mhz = $&ugf_worst"
echo "pm_10u_deg = $&pm"
echo "ugf_10u_mhz = $&ugf_mhz"
echo "copy_mismatch = $&copy_worst"
.endc
