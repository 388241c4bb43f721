wascol linearity: integration-time sweep of 11 rows through the sequencer
.include ../circuit/wascol_column.spice
.include sequencer.inc
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
rvtest vtest_bias vtest 1k

* Tint codes 7 to 250 clocks in ten equal steps. Each point starts the
* sequencer for one row and stops it; the next start waits max(tint, 11) + 18
* clocks, and the code changes 200 ns before it while the sequencer is idle.
vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(
+ 0 0 1.5u 0 1.502u {vdd} 1.8u {vdd} 1.802u 0
+ 2.95u 0 2.952u {vdd} 3.25u {vdd} 3.252u 0 5.4u 0 5.402u {vdd} 5.7u {vdd} 5.702u 0
+ 9.1u 0 9.102u {vdd} 9.4u {vdd} 9.402u 0 14u 0 14.002u {vdd} 14.3u {vdd} 14.302u 0
+ 20.1u 0 20.102u {vdd} 20.4u {vdd} 20.402u 0 27.4u 0 27.402u {vdd} 27.7u {vdd} 27.702u 0
+ 35.95u 0 35.952u {vdd} 36.25u {vdd} 36.252u 0 45.7u 0 45.702u {vdd} 46u {vdd} 46.002u 0
+ 56.65u 0 56.652u {vdd} 56.95u {vdd} 56.952u 0 68.85u 0 68.852u {vdd} 69.15u {vdd} 69.152u 0 )
vtint tint_code 0 pwl(
+ 0 7 2.75u 7 2.751u 31 5.2u 31 5.201u 56
+ 8.9u 56 8.901u 80 13.8u 80 13.801u 104 19.9u 104 19.901u 128
+ 27.2u 128 27.201u 153 35.75u 153 35.751u 177 45.5u 177 45.501u 201
+ 56.45u 201 56.451u 226 68.65u 226 68.651u 250 )
vmode mode 0 0
vrows rows_code 0 12

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel) v(vr) v(xcol.xpix.pix)
tran 1n 82.25u 0 10n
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
