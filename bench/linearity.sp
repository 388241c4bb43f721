wascol linearity: integration-time sweep of 11 rows through the sequencer
.include ../circuit/wascol_column.spice
.include sequencer.inc
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
rvtest vtest_bias vtest 1k

* Tint codes 7 to 250 clocks in ten equal steps. Each point starts the
* sequencer for one row and stops it; the next start waits max(tint, 11) + 30
* clocks, and the code changes 200 ns before it while the sequencer is idle.
vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(
+ 0 0 1.5u 0 1.502u {vdd} 1.8u {vdd} 1.802u 0 3.55u 0 3.552u {vdd} 3.85u {vdd} 3.852u 0
+ 6.6u 0 6.602u {vdd} 6.9u {vdd} 6.902u 0 10.9u 0 10.902u {vdd} 11.2u {vdd} 11.202u 0
+ 16.4u 0 16.402u {vdd} 16.7u {vdd} 16.702u 0 23.1u 0 23.102u {vdd} 23.4u {vdd} 23.402u 0
+ 31u 0 31.002u {vdd} 31.3u {vdd} 31.302u 0 40.15u 0 40.152u {vdd} 40.45u {vdd} 40.452u 0
+ 50.5u 0 50.502u {vdd} 50.8u {vdd} 50.802u 0
+ 62.05u 0 62.052u {vdd} 62.35u {vdd} 62.352u 0
+ 74.85u 0 74.852u {vdd} 75.15u {vdd} 75.152u 0 )
vtint tint_code 0 pwl(
+ 0 7 3.35u 7 3.351u 31 6.4u 31 6.401u 56 10.7u 56 10.701u 80 16.2u 80 16.201u 104
+ 22.9u 104 22.901u 128 30.8u 128 30.801u 153 39.95u 153 39.951u 177
+ 50.3u 177 50.301u 201 61.85u 201 61.851u 226 74.65u 226 74.651u 250 )
vmode mode 0 0
vrows rows_code 0 12

xcol out vg amp_out amp_rst sel rst sample vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel) v(vr) v(xcol.xpix.pix)
tran 1n 88.85u 0 10n
compose codes values 7 31 56 80 104 128 153 177 201 226 250
echo "tint_s vout_v" > linearity_points.txt
let k = 0
while k < 11
  let n = k + 1
  let sel_fall = -1
  meas tran sel_fall when v(sel)=0.5 fall=$&n
  if sel_fall > 0
    let t_read = sel_fall + 375n
    let vout = -1
    meas tran vout find v(out) at=t_read
    let tint = codes[k]*50n
    echo "$&tint $&vout" >> linearity_points.txt
    if k = 0
      let t_pix = sel_fall - 350n
      meas tran pix_sel find v(xcol.xpix.pix) at=t_pix
      meas tran vr_sel find v(vr) at=t_pix
      let pix_drop = 1e3*(vr_sel - pix_sel)
    end
  else
    echo "missing row $&n" >> linearity_points.txt
  end
  let k = k + 1
end
echo "pix_drop_first_mv = $&pix_drop"
.endc
.end
