certa sa_resolve: the drawn sense amplifier resolving a 100 mV bitline split, extracted block
* One certa_sa (the extracted layout). Each bitline is 15 fF (a column's bitline, architecture section 4)
* driven through 10 kOhm from its source: both sources sit at VDD (precharged), then one falls by 100 mV
* over 0.5 ns and holds, so the split at the SA's pins has settled (tau 0.15 ns) when sae fires 1 ns
* later. sae comes from a copy of the timing block's sae driver (unit inverter, then the 8x unit inverter)
* loaded by the other 15 SAs and the strap, its input a 50 ps edge: each drawn SA takes 8.8 fF from sae
* at slow (the charge one extracted SA draws from a 0 to VDD ramp on sae, with bl and blb held 100 mV
* apart; 9.1 / 9.8 fF at typical / fast), 2.3 fF of it its wiring (mostly the sae poly lines), so
* 15 x 8.8 fF and the strap: 134 fF (the first cut's SA took 7.9 fF: 120 fF).
* ready rises first, so the output latch starts cleared (q = 0).
* Read 1 first (blb falls: q = 1), then read 0 (bl falls: q = 0), the bitlines back at VDD between them.
* t_resolve_ns: sae at VDD/2 to q at VDD/2, the worse of the two reads (as the offset bench times it).
* t_latch_ns: sae at VDD/2 to the latch nodes (sp, sn) 90 % of VDD apart, the worse of the two reads.
* split_mv: the split at the SA's pins when sae crosses VDD/2, the smaller of the two reads.
.include $ROOT/spice/certa_gates.sp
xsa bl blb sae ready q vddp 0 certa_sa
vvddp vddp 0 {vdd}
rbl bls bl 10k
rblb blbs blb 10k
cbl bl 0 15f
cblb blb 0 15f
vbl bls 0 pwl(0 {vdd} 5.5n {vdd} 6n {vdd - 0.1} 9.2n {vdd - 0.1} 9.6n {vdd})
vblb blbs 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - 0.1} 4.7n {vdd - 0.1} 5.1n {vdd})
vrdy ready 0 pwl(0 0 0.4n 0 0.5n {vdd})
* sae driver as in the timing block: unit inverter, then the 8x unit inverter that drives all 16 SAs
vsi si 0 pwl(0 0 2.45n 0 2.5n {vdd} 4.45n {vdd} 4.5n 0 6.95n 0 7n {vdd} 8.95n {vdd} 9n 0)
xd1 si saeb vddp 0 certa_inv
xd2 saeb sae vddp 0 certa_inv wn=2.4u wp=4.8u
csae sae 0 134f     ; 15 more drawn SAs (8.8 fF each at slow, gate and wiring) and the Metal3 strap
cq q 0 2f           ; the Q register's input and the wire to it
.save v(q) v(sae) v(bl) v(blb) v(vddp) v(xsa.sp) v(xsa.sn)
.control
set num_threads=1
tran 5p 10n
let vh = 0.5*v(vddp)[0]
let v90 = 0.9*v(vddp)[0]
let ds = v(sae) - vh
let dl = abs(v(xsa.sp) - v(xsa.sn)) - v90
let dq = v(q) - vh
let dbl = v(bl) - v(blb)
meas tran ts1 when ds=0 rise=1
meas tran ts0 when ds=0 rise=2
meas tran tl1 when dl=0 rise=1 from=2.5n to=4.5n
meas tran tl0 when dl=0 rise=1 from=7n to=9n
meas tran tq1 when dq=0 rise=1 from=2.5n to=4.5n
meas tran tq0 when dq=0 fall=1 from=7n to=9n
meas tran sp1 find dbl at=ts1
meas tran sp0 find dbl at=ts0
let t_latch1_ns = 1e9*(tl1 - ts1)
let t_latch0_ns = 1e9*(tl0 - ts0)
let t_latch_ns = t_latch1_ns
if t_latch0_ns > t_latch1_ns
  let t_latch_ns = t_latch0_ns
end
let t_resolve1_ns = 1e9*(tq1 - ts1)
let t_resolve0_ns = 1e9*(tq0 - ts0)
let t_resolve_ns = t_resolve1_ns
if t_resolve0_ns > t_resolve1_ns
  let t_resolve_ns = t_resolve0_ns
end
let split_mv = 1000*abs(sp1)
if 1000*abs(sp0) < split_mv
  let split_mv = 1000*abs(sp0)
end
* the reads must come out right: q = 1 after the first, q = 0 after the second
meas tran vq1 find v(q) at=4.4n
meas tran vq0 find v(q) at=8.9n
if (vq1 > v90) & (vq0 < 0.1*v(vddp)[0])
  print t_resolve1_ns t_resolve0_ns t_resolve_ns
  print t_latch1_ns t_latch0_ns t_latch_ns
  print split_mv
else
  echo "sa_resolve: a read came out wrong (q after read 1, read 0: $&vq1, $&vq0 V); no figure"
end
.endc
.end
