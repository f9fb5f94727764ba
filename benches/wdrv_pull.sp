certa wdrv_pull: the drawn write driver pulling its bitline under the write trip, extracted block
* One certa_wdrv (the extracted layout) on a column: bl and blb are 15 fF each (a column's bitline,
* architecture section 4), precharged by the array's three PMOS (two to VDDP, one equalising, W 0.3) while
* pre_n is low, and floating when it is high. One certa_bitcell on the column, its word line high during
* each write (it rises with wen's input edge, as wle starts both in the timing block, so the cell holds
* the bitline from the start of the pull), holds it up through its access device and its pull-up: it starts at
* q = 0, so the write of 1 (d = 1, blb pulled) fights its qb pull-up; the write of 0 that follows (d = 0,
* bl pulled) fights its q pull-up. wen comes from a copy of the timing block's wen driver (unit inverter
* standing for its NAND2, then the 2x unit inverter) loaded by the other 15 write drivers and the wire
* (24 fF), its input a 50 ps edge.
* The write trip is taken conservatively as 0.1 VDD (the datasheet's write margin at slow, mean - 3 sigma
* of 50 cells on the write-margin bench, is 167.6 mV, above it).
* t_pull_ns: wen at VDD/2 to the pulled bitline at 0.1 VDD, the worse of the two writes; the cell must
* have flipped each time: its nodes half VDD apart the right way round 0.5 ns after the word line falls
* (while it is high, the floating bitline on the cell's new high side droops and holds that node down).
.include $ROOT/spice/certa_gates.sp
.include $ROOT/spice/certa_bitcell.sp
xwd bl blb d wen vddp 0 certa_wdrv
xc bl blb wl vdda 0 certa_bitcell
vvddp vddp 0 {vdd}
vvdda vdda 0 {vdd}
cbl bl 0 15f
cblb blb 0 15f
xpa bl pre_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u     ; precharge, as the array's
xpb blb pre_n vddp vddp sg13_lv_pmos w=0.3u l=0.13u    ; precharge, as the array's
xpe bl pre_n blb vddp sg13_lv_pmos w=0.3u l=0.13u      ; equalise, as the array's
vpre pre_n 0 pwl(0 0 0.9n 0 0.95n {vdd} 3.95n {vdd} 4n 0 4.85n 0 4.9n {vdd})
vwl wl 0 pwl(0 0 1.45n 0 1.5n {vdd} 3.4n {vdd} 3.45n 0 4.95n 0 5n {vdd} 6.9n {vdd} 6.95n 0)
vd d 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
* wen driver as in the timing block: its NAND2 (a unit inverter here), then the 2x unit inverter
vwi wi 0 pwl(0 0 1.45n 0 1.5n {vdd} 2.95n {vdd} 3n 0 4.95n 0 5n {vdd} 6.45n {vdd} 6.5n 0)
xw1 wi wenb vddp 0 certa_inv
xw2 wenb wen vddp 0 certa_inv wn=0.6u wp=1.2u
cwen wen 0 24f      ; 15 more write drivers (two 1.0 um gates each) and the wire along 16 columns
.ic v(xc.q)=0 v(xc.qb)={vdd}
.save v(bl) v(blb) v(wen) v(vddp) v(xc.q) v(xc.qb)
.control
set num_threads=1
tran 5p 7.5n
let vh = 0.5*v(vddp)[0]
let vt = 0.1*v(vddp)[0]
let dw = v(wen) - vh
let db1 = v(blb) - vt
let db0 = v(bl) - vt
meas tran tw1 when dw=0 rise=1
meas tran tw0 when dw=0 rise=2
meas tran tb1 when db1=0 fall=1 from=1.5n to=3n
meas tran tb0 when db0=0 fall=1 from=5n to=6.5n
let dc = v(xc.q) - v(xc.qb)
meas tran vq1 find dc at=3.9n
meas tran vq0 find dc at=7.4n
let t_pull1_ns = 1e9*(tb1 - tw1)
let t_pull0_ns = 1e9*(tb0 - tw0)
let t_pull_ns = t_pull1_ns
if t_pull0_ns > t_pull1_ns
  let t_pull_ns = t_pull0_ns
end
if (v(xc.q)[0] < vt) & (vq1 > vh) & (vq0 < -vh)
  print t_pull1_ns t_pull0_ns t_pull_ns
else
  echo "wdrv_pull: the cell did not start at q = 0 or was not written both ways (q - qb: $&vq1, $&vq0 V); no figure"
end
.endc
.end
