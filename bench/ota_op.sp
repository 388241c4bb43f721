* wascol_ota operating point, gm and DC gain
.include ../circuit/wascol_ota.spice

.param ibias_ua = 10

vsup vdd 0 {vdd}
vref inp 0 {vref}
iref vdd ibias {ibias_ua*1u}

* DC loop that holds out at vset, open above a millihertz
vset set 0 0.6
eservo servo 0 value = {v(inp) + v(out) - v(set)}
lservo servo inn 1e9
cinject inn drive 10
vdrive drive 0 dc 0 ac 1
cload out 0 1p

xota inp inn out ibias vdd 0 wascol_ota

.control
save all @m.xota.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xota.xm2.msky130_fd_pr__nfet_01v8[id] @m.xota.xm2.msky130_fd_pr__nfet_01v8[cgs]
op
let gm = @m.xota.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm_us = gm*1e6
let gm_id = gm/@m.xota.xm2.msky130_fd_pr__nfet_01v8[id]
let cin_ff = -@m.xota.xm2.msky130_fd_pr__nfet_01v8[cgs]*1e15
let itotal_ua = -i(vsup)*1e6
echo "gm_us = $&gm_us"
echo "gm_id = $&gm_id"
echo "cin_ff = $&cin_ff"
echo "itotal_ua = $&itotal_ua"

* incremental gain at six output levels
alter vset dc = 0.18
ac lin 1 0.1 0.1
let dcgain_018_db = vdb(out)
echo "dcgain_018_db = $&dcgain_018_db"
alter vset dc = 0.2
ac lin 1 0.1 0.1
let dcgain_02_db = vdb(out)
echo "dcgain_02_db = $&dcgain_02_db"
alter vset dc = 0.25
ac lin 1 0.1 0.1
let dcgain_025_db = vdb(out)
echo "dcgain_025_db = $&dcgain_025_db"
alter vset dc = 0.3
ac lin 1 0.1 0.1
let dcgain_03_db = vdb(out)
echo "dcgain_03_db = $&dcgain_03_db"
alter vset dc = 0.6
ac lin 1 0.1 0.1
let dcgain_06_db = vdb(out)
echo "dcgain_06_db = $&dcgain_06_db"
alter vset dc = 0.9
ac lin 1 0.1 0.1
let dcgain_09_db = vdb(out)
echo "dcgain_09_db = $&dcgain_09_db"
.endc
.end
