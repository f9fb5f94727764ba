certa sense amplifier offset: input-referred offset of one mismatch sample, and its resolution time
* One certa_sa instance, so the whole SA (latch pair, isolation pair, output latch) is the sample's own
* mismatch draw. The bitlines are ideal sources (the SA's kickback onto a real bitline is not modelled).
* A read: ready rises (the output latch was cleared, q = 0), both bitlines sit at VDD, then a split dv
* develops as in the array: dv > 0 pulls blb down by dv (a cell with q = 1), dv < 0 pulls bl down by
* |dv| (q = 0); the other bitline stays at VDD. sae rises through a copy of the timing block's sae driver
* (8x unit inverter) loaded by the other 15 SAs and the wire.
* The offset is the split at which the decision changes: dv is bisected between -150 mV and +150 mV
* (decisions at both ends must be 0 and 1) in 10 halvings to 0.3 mV, by alterparam and reset (the
* sample keeps its mismatch). The decision is the sign of sp - sn after 4.3 ns of sae (a split a hair
* from the offset resolves slowly); where the latch nodes are then 0.95 VDD apart, q must agree with
* it at a full level 0.55 ns later, still within sae. offset_mv is the signed mid-point of the last
* interval. A split at which the latch is still within 0.1 VDD after 4.3 ns lies a hair from the
* offset: the search stops there, offset_mv is that split. At the search ends the latch and q must reach full levels; any other failed read stops the
* search and prints no figure. t_resolve_ns: sae 50% to q at VDD/2 for a 100 mV split, the worse of a
* 1 read (q rises) and a 0 read that follows it (q falls); a measure that fails voids the run.
.param dv=0.1
xsa bl blb sae ready q vddp 0 certa_sa
vvddp vddp 0 {vdd}
* first read: split from 1.0 to 1.5 ns, sae 2.0 to 7.0 ns (long, so that a split a hair from the offset
* still resolves), bitlines back to VDD by 7.6 ns; second read (resolution run only): the opposite
* split from 8.5 to 9.0 ns, sae 9.5 to 11.0 ns
vbl bl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(-dv,0)} 7.2n {vdd - max(-dv,0)} 7.6n {vdd}
+ 8.5n {vdd} 9n {vdd - max(dv,0)} 11.2n {vdd - max(dv,0)} 11.6n {vdd})
vblb blb 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(dv,0)} 7.2n {vdd - max(dv,0)} 7.6n {vdd}
+ 8.5n {vdd} 9n {vdd - max(-dv,0)} 11.2n {vdd - max(-dv,0)} 11.6n {vdd})
vrdy ready 0 pwl(0 0 0.5n 0 0.6n {vdd})
* sae driver as in the timing block: unit inverter, then the 8x unit inverter that drives all 16 SAs
vsi si 0 pwl(0 0 1.95n 0 2.0n {vdd} 6.95n {vdd} 7.0n 0 9.45n 0 9.5n {vdd} 10.95n {vdd} 11.0n 0)
* (as devices: the drawn SA's extraction brings no certa_inv with it)
xd1p saeb si vddp vddp sg13_lv_pmos w=0.6u l=0.13u     ; unit inverter, as certa_inv
xd1n saeb si 0 0 sg13_lv_nmos w=0.3u l=0.13u
xd2p sae saeb vddp vddp sg13_lv_pmos w=4.8u l=0.13u    ; the 8x unit driver, as xs4
xd2n sae saeb 0 0 sg13_lv_nmos w=2.4u l=0.13u
csae sae 0 210f     ; as in the macro: 15 more drawn SAs (8.8 fF each at slow, signoff/sa.toml), the decoder's 17 WL kill gates with their line (about 65 fF) and the 60 um wire (14.4 fF)
cq q 0 2f           ; the Q register's input and the wire to it
.save v(q) v(sae) v(vddp) v(xsa.sp) v(xsa.sn)
.control
set num_threads=1
* Each transient prints every 20 ps, which also caps its step at 20 ps. A 5 ps print step (the first cut)
* took 2.7 times the CPU time; on 50 samples at typical, slow and fast it gave offset sigmas of 13.961,
* 13.310 and 14.408 mV against 13.928, 13.290 and 14.365 mV now (within 0.3 %), and resolution times
* within 1 % (`signoff sim signoff/certa.toml saoff --corner typical,slow,fast`).
let lo = -0.15
let hi = 0.15
let ok = 1
let nstep = 0
let dec = 0
* decision at the lower end (must be 0), then at the upper end (must be 1), then 10 halvings
let probe = lo
while nstep < 12
  alterparam dv = $&probe
  reset
  tran 20p 7n
  meas tran vdp find v(vddp) at=6.4n
  meas tran vsp find v(xsa.sp) at=6.4n
  meas tran vsn find v(xsa.sn) at=6.4n
  meas tran vq find v(q) at=6.95n
  let dec = 0
  if vsp > vsn
    let dec = 1
  end
  let qdec = 0
  if vq > vdp/2
    let qdec = 1
  end
  let full = 0
  if abs(vsp - vsn) > 0.95*vdp
    let full = 1
  end
  if abs(vsp - vsn) < 0.1*vdp
    if nstep < 2
      echo "saoff: the latch did not resolve at dv = $&probe V (a search end); no figure"
      let ok = 0
      break
    end
    echo "saoff: the latch hung for 4.3 ns at dv = $&probe V, a hair from the offset; the search stops there"
    let lo = probe
    let hi = probe
    break
  end
  if full = 1
    if abs(vq - vdp/2) < 0.4*vdp
      echo "saoff: q did not reach a full level at dv = $&probe V; no figure"
      let ok = 0
      break
    end
    if dec <> qdec
      echo "saoff: q disagrees with the latch at dv = $&probe V; no figure"
      let ok = 0
      break
    end
  else
    if nstep < 2
      echo "saoff: the latch did not reach full levels at dv = $&probe V (a search end); no figure"
      let ok = 0
      break
    end
  end
  if nstep = 0
    if dec = 1
      echo "saoff: the SA reads 1 at dv = -150 mV; offset out of the search range, no figure"
      let ok = 0
      break
    end
    let probe = hi
  else
    if nstep = 1
      if dec = 0
        echo "saoff: the SA reads 0 at dv = +150 mV; offset out of the search range, no figure"
        let ok = 0
        break
      end
    else
      if dec = 1
        let hi = probe
      else
        let lo = probe
      end
    end
    let probe = (lo + hi)/2
  end
  let nstep = nstep + 1
end
if ok = 1
  let offset_mv = 1000*(lo + hi)/2
  let offset_abs_mv = abs(offset_mv)
  let offset_step_mv = 1000*(hi - lo)
  print offset_mv
  print offset_abs_mv
  print offset_step_mv
end
* resolution: a 1 read then a 0 read, 100 mV each
alterparam dv = 0.1
reset
tran 20p 11.6n
let hv = v(vddp)/2
let ds = v(sae) - hv
let dq = v(q) - hv
meas tran ts1 when ds=0 rise=1
meas tran tq1 when dq=0 rise=1 from=2n to=7n
meas tran ts0 when ds=0 rise=2
meas tran tq0 when dq=0 fall=1 from=9.5n to=11n
let t_resolve1_ns = 1e9*(tq1 - ts1)
let t_resolve0_ns = 1e9*(tq0 - ts0)
let t_resolve_ns = t_resolve1_ns
if t_resolve0_ns > t_resolve1_ns
  let t_resolve_ns = t_resolve0_ns
end
print t_resolve1_ns
print t_resolve0_ns
print t_resolve_ns
.endc
.end
