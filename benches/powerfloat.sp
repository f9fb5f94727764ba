certa_power block bench: enables at 0, VDD held at 0.8 ... 0 ... 0.8 V, then released floating (design review, case D1)
* Architecture, section 3: at any VDD from 0 to VRET + 0.1 V with the enables at 0, no path from VRET or VDDA
* into VDD and no crowbar from VDD may carry more than 1 nA at typical; a floating VDD (100 pF || 1 MOhm) decays.
.param t_off=2u t_lvl=20u t_edge=100n t_win=5u t_rel=360u t_end=960u t_tail=50u
.csparam t_off={t_off}
.csparam t_lvl={t_lvl}
.csparam t_win={t_win}
.csparam t_end={t_end}
.csparam t_tail={t_tail}
xp vddb vret vdda vddp vmax pwr_on arr_on vssb certa_power
* VDD: the source holds the rail through a switch until t_rel (OFF at {vdd}, then a level every t_lvl:
* 0.8 down to 0 V and back up to 0.8 V, then {vdd}); from t_rel nothing drives it.
vsrc vsrc 0 pwl(0 {vdd} {t_off} {vdd}
+ {t_off+t_edge} 0.8 {t_off+1*t_lvl} 0.8 {t_off+1*t_lvl+t_edge} 0.7 {t_off+2*t_lvl} 0.7
+ {t_off+2*t_lvl+t_edge} 0.6 {t_off+3*t_lvl} 0.6 {t_off+3*t_lvl+t_edge} 0.5 {t_off+4*t_lvl} 0.5
+ {t_off+4*t_lvl+t_edge} 0.4 {t_off+5*t_lvl} 0.4 {t_off+5*t_lvl+t_edge} 0.3 {t_off+6*t_lvl} 0.3
+ {t_off+6*t_lvl+t_edge} 0.2 {t_off+7*t_lvl} 0.2 {t_off+7*t_lvl+t_edge} 0.1 {t_off+8*t_lvl} 0.1
+ {t_off+8*t_lvl+t_edge} 0.0 {t_off+9*t_lvl} 0.0 {t_off+9*t_lvl+t_edge} 0.1 {t_off+10*t_lvl} 0.1
+ {t_off+10*t_lvl+t_edge} 0.2 {t_off+11*t_lvl} 0.2 {t_off+11*t_lvl+t_edge} 0.3 {t_off+12*t_lvl} 0.3
+ {t_off+12*t_lvl+t_edge} 0.4 {t_off+13*t_lvl} 0.4 {t_off+13*t_lvl+t_edge} 0.5 {t_off+14*t_lvl} 0.5
+ {t_off+14*t_lvl+t_edge} 0.6 {t_off+15*t_lvl} 0.6 {t_off+15*t_lvl+t_edge} 0.7 {t_off+16*t_lvl} 0.7
+ {t_off+16*t_lvl+t_edge} 0.8 {t_off+17*t_lvl} 0.8 {t_off+17*t_lvl+t_edge} {vdd})
vctl ctl 0 pwl(0 1 {t_rel} 1 {t_rel+1n} 0)
srel vsrc vdd ctl 0 swrel
.model swrel sw(vt=0.5 vh=0 ron=1 roff=1e15)
* the rectifier and the tag's load on VDD; ammeters on the block's own VDD and VSS pins (positive: into the block
* from VDD, out of the block into VSS)
cvdd vdd 0 100p
rvdd vdd 0 1meg
vivdd vdd vddb 0
vivss vssb 0 0
vvret vret 0 {vret}
* controller's enables at 0 (OFF, RETAIN); array and periphery as capacitance only, so every current is the block's
vpwr pwr_on 0 0
varr arr_on 0 0
cvdda vdda 0 0.3p
cvddp vddp 0 1p
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vmax) i(vivdd) i(vivss) i(vvret)
tran 10n $&t_end 0 50n
* held levels, each over the last t_win of its t_lvl (20 us: at 4 us the 0.8 V level still moved 0.3 nA):
* into VDD = what the block drives into the rail (from VRET, directly or through VDDA); crowbar = the part of
* the current drawn from VDD that leaves through VSS (the rest goes into VRET through VDDA)
let into_max = 0
let crowbar_max = 0
let drawn_max = 0
let vret_max = 0
let k = 1
while k le 17
  let tb = t_off + k*t_lvl
  let ta = tb - t_win
  meas tran lvl avg v(vdd) from=$&ta to=$&tb
  meas tran vmx avg v(vmax) from=$&ta to=$&tb
  meas tran idd avg i(vivdd) from=$&ta to=$&tb
  meas tran iss avg i(vivss) from=$&ta to=$&tb
  meas tran irt avg i(vvret) from=$&ta to=$&tb
  let drawn = idd
  let to_vss = iss
  let from_vret = -irt
  let crowbar = 0
  if drawn > 0
    let crowbar = drawn
    if to_vss < drawn
      let crowbar = to_vss
    end
  end
  if crowbar < 0
    let crowbar = 0
  end
  if -drawn > into_max
    let into_max = -drawn
  end
  if crowbar > crowbar_max
    let crowbar_max = crowbar
  end
  if drawn > drawn_max
    let drawn_max = drawn
  end
  if abs(from_vret) > vret_max
    let vret_max = abs(from_vret)
  end
  let lvl_mv = 1000*lvl
  let p_drawn = 1e9*drawn
  let p_vss = 1e9*to_vss
  let p_vret = 1e9*from_vret
  echo level $&lvl_mv mV, VMAX $&vmx V: from VDD $&p_drawn nA, from VRET $&p_vret nA, into VSS $&p_vss nA
  let k = k + 1
end
let i_into_vdd_na = 1e9*into_max
let i_crowbar_na = 1e9*crowbar_max
let i_vdd_drawn_na = 1e9*drawn_max
let i_vret_held_na = 1e9*vret_max
* released at t_rel: VDD's level at the end, and the block's currents over the last t_tail
let tt = t_end - t_tail
meas tran vdd_end find v(vdd) at=$&t_end
meas tran irt_f avg i(vvret) from=$&tt to=$&t_end
meas tran idd_f avg i(vivdd) from=$&tt to=$&t_end
let vdd_float_mv = 1000*abs(vdd_end)
let i_vret_float_na = 1e9*abs(irt_f)
let i_vdd_float_na = 1e9*abs(idd_f)
print i_into_vdd_na i_crowbar_na i_vdd_drawn_na i_vret_held_na
print vdd_float_mv i_vret_float_na i_vdd_float_na
.endc
.end
