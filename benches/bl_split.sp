certa bl_split: far word line from its driver to a 100 mV split at the farthest column, extracted array
* wl15 is driven from the row decoder's side by the decoder's last WL stage (certa_inv wn=0.3u wp=0.45u,
* certa_rowdec), its input a 1 ns edge. Cell r15c15 holds q = 0, so bl15 falls; the other cells of column 15
* hold q = 1 and leak into blb15 against the split; row 15's other cells alternate. Bitlines are precharged
* by the array's own PMOS while pre_n is low (0 to 2 ns), then float during the read (pre_n high).
* Column 15 carries its sense amplifier (sae = 0: isolation devices on, ready = 1) and write driver (wen = 0).
* t_split_ns: wl15 at VDD/2 to v(blb15) - v(bl15) = 100 mV (architecture section 4: 1 ns at slow).
* Storage nodes are the extracted netlist's flat names (schematic xr15c15/q becomes xr15c15_q).
.include $ROOT/spice/certa_gates.sp
.include $ROOT/spice/certa_sa.sp
.include $ROOT/spice/certa_wdrv.sp
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 0 rbl pre_n vdda vddp 0 certa_array
xdrv wlb wl15 vddp 0 certa_inv wn=0.3u wp=0.45u       ; the decoder's WL driver stage
xsa bl15 blb15 0 vddp q vddp 0 certa_sa              ; ports bl blb sae ready q vddp vss: sae = 0, ready = 1
xwd bl15 blb15 0 0 vddp 0 certa_wdrv                 ; ports bl blb d wen vddp vss: wen = 0
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vpre pre_n 0 pwl(0 0 2n 0 2.1n {vdd})
vwlb wlb 0 pwl(0 {vdd} 3n {vdd} 4n 0)
.ic v(xarr.xr15c15_q)=0 v(xarr.xr15c15_qb)={vdd}
.ic v(xarr.xr0c15_q)={vdd} v(xarr.xr0c15_qb)=0 v(xarr.xr1c15_q)={vdd} v(xarr.xr1c15_qb)=0 v(xarr.xr2c15_q)={vdd} v(xarr.xr2c15_qb)=0 v(xarr.xr3c15_q)={vdd} v(xarr.xr3c15_qb)=0
.ic v(xarr.xr4c15_q)={vdd} v(xarr.xr4c15_qb)=0 v(xarr.xr5c15_q)={vdd} v(xarr.xr5c15_qb)=0 v(xarr.xr6c15_q)={vdd} v(xarr.xr6c15_qb)=0 v(xarr.xr7c15_q)={vdd} v(xarr.xr7c15_qb)=0
.ic v(xarr.xr8c15_q)={vdd} v(xarr.xr8c15_qb)=0 v(xarr.xr9c15_q)={vdd} v(xarr.xr9c15_qb)=0 v(xarr.xr10c15_q)={vdd} v(xarr.xr10c15_qb)=0 v(xarr.xr11c15_q)={vdd} v(xarr.xr11c15_qb)=0
.ic v(xarr.xr12c15_q)={vdd} v(xarr.xr12c15_qb)=0 v(xarr.xr13c15_q)={vdd} v(xarr.xr13c15_qb)=0 v(xarr.xr14c15_q)={vdd} v(xarr.xr14c15_qb)=0
.ic v(xarr.xr15c0_q)=0 v(xarr.xr15c0_qb)={vdd} v(xarr.xr15c1_q)={vdd} v(xarr.xr15c1_qb)=0 v(xarr.xr15c2_q)=0 v(xarr.xr15c2_qb)={vdd} v(xarr.xr15c3_q)={vdd} v(xarr.xr15c3_qb)=0
.ic v(xarr.xr15c4_q)=0 v(xarr.xr15c4_qb)={vdd} v(xarr.xr15c5_q)={vdd} v(xarr.xr15c5_qb)=0 v(xarr.xr15c6_q)=0 v(xarr.xr15c6_qb)={vdd} v(xarr.xr15c7_q)={vdd} v(xarr.xr15c7_qb)=0
.ic v(xarr.xr15c8_q)=0 v(xarr.xr15c8_qb)={vdd} v(xarr.xr15c9_q)={vdd} v(xarr.xr15c9_qb)=0 v(xarr.xr15c10_q)=0 v(xarr.xr15c10_qb)={vdd} v(xarr.xr15c11_q)={vdd} v(xarr.xr15c11_qb)=0
.ic v(xarr.xr15c12_q)=0 v(xarr.xr15c12_qb)={vdd} v(xarr.xr15c13_q)={vdd} v(xarr.xr15c13_qb)=0 v(xarr.xr15c14_q)=0 v(xarr.xr15c14_qb)={vdd}
.control
set num_threads=1
* a 5 ps print step (and so largest step): 2 ps took 2.7 times the CPU time and gave 0.274681 / 0.471469 /
* 0.03852 ns at typical / slow / fast against 0.274683 / 0.471483 / 0.038431 ns (within 0.3 %)
tran 5p 8n
let vh = 0.5*v(vddp)[0]
let split = v(blb15) - v(bl15)
meas tran twl when v(wl15)=$&vh rise=1
meas tran tsp when split=0.1 rise=1
let t_split_ns = (tsp - twl)*1e9
* the preload must have reached the extracted cell: q of r15c15 starts low, qb high
if (v(xarr.xr15c15_q)[0] < 0.1*vh) & (v(xarr.xr15c15_qb)[0] > 1.9*vh)
  print t_split_ns
else
  echo "bl_split: cell r15c15 did not start at q = 0 (the .ic missed its node); no figure"
end
.endc
.end
