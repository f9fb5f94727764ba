certa rowdec_wl: wle to the farthest word lines (rows 12 to 15), and sae to the farthest word line's fall, on the extracted row decoder
* The decoder alone (signoff/rowdec.toml, its extracted netlist). The farthest row on each predecoder A line
* (rows 12, 13, 14, 15: a3 a2 = 11, a1 a0 = 00, 01, 10, 11) is selected in turn, one access each; the figure is
* the slowest of the four. Row 15, the farthest from the predecoders, is not the slowest in the drawn decoder:
* its line pa3_n is the longest but has the fewest neighbours (`signoff run signoff/rowdec.toml`, slow: rows
* 12 to 15 took 1.313, 1.320, 1.343 and 1.264 ns). The address is set 3 ns before wle rises (pb3_n is already low), so the path is
* wle -> NAND3 -> pa line (its drawn wire and four NOR inputs) -> NOR2 -> first stage -> WL driver -> WL.
* Inputs a0..a3, ready, wle, rle and sae come through the project's pin resistance, 7 kOhm (a small gate of the
* tag), with 0.1 ns edges at their sources; vdd and vddp are supplies at the corner's VDD (VDDP is VDD through
* the header in the macro). rle (the replica row's early enable, which leads wle in the macro) takes wle's own
* edge here, from the same source through its own 7 kOhm: it drives only the replica path, so an earlier edge
* would change no figure of the data rows. sae is held low through 7 kOhm while the WLs rise (a write keeps its WL).
* Load on each of wl12..wl15: what a data WL of the array presents, the 32 access gates of its 16 bitcells
* (the bitcell's access device, sg13_lv_nmos w=0.15u l=0.13u, drain on a bitline precharged to VDDP; in each
* cell one side holds 0, so 16 sources sit at VSS and 16 at VDDP) and 19 fF of wire as a capacitor.
* t_wl_ns: v(wle) at half VDD to the selected WL at 90 % of VDDP, the slowest of the four (architecture
* section 4: 1.5 ns at slow). It is printed only if no other word line rose over 10 % of VDDP meanwhile.
* t_wl_kill_ns: in row 15's access, with wle still high and wl15 up, sae rises (a 0.3 ns edge at its source, through
* 7 kOhm); v(sae) at half VDDP to wl15, the top row and the farthest from where sae enters at the bottom edge, at
* 10 % of VDDP (architecture, section 10: the WL falls one stage after sae). Printed at every corner, no row.
xdut a0 a1 a2 a3 wle rle sae ready wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd 0 certa_rowdec
.subckt rowdec_wl_load wl vddp vss
xa0 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb0 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa1 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa2 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb2 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa3 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb3 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa4 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb4 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa5 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb5 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa6 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb6 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa7 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb7 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa8 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb8 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa9 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb9 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa10 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb10 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa11 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb11 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa12 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb12 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa13 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb13 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa14 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb14 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
xa15 vddp wl vss vss sg13_lv_nmos w=0.15u l=0.13u
xb15 vddp wl vddp vss sg13_lv_nmos w=0.15u l=0.13u
cwire wl vss 19f
.ends rowdec_wl_load
xl12 wl12 vddp 0 rowdec_wl_load
xl13 wl13 vddp 0 rowdec_wl_load
xl14 wl14 vddp 0 rowdec_wl_load
xl15 wl15 vddp 0 rowdec_wl_load
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vhi hi 0 {vdd}
ra2 hi a2 7k
ra3 hi a3 7k
rrdy hi ready 7k
* a1 a0: 00 (row 12) from 0, 01 from 5 ns, 10 from 10 ns, 11 from 15 ns
va0 a0_s 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
va1 a1_s 0 pwl(0 0 10n 0 10.1n {vdd})
ra0 a0_s a0 7k
ra1 a1_s a1 7k
* wle (and rle) high from 2, 7 and 12 ns for 2 ns each, and from 17 ns for 4 ns (row 15, ended by sae at 19.5 ns)
vwle wle_s 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0
+ 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0)
rwle wle_s wle 7k
rrle wle_s rle 7k
* sae low through every rise; up at 19.5 ns with a 0.3 ns edge, down after wle
vsae sae_s 0 pwl(0 0 19.5n 0 19.8n {vdd} 21.5n {vdd} 21.6n 0)
rsae sae_s sae 7k
.control
set num_threads=1
tran 5p 22.5n
let vh = 0.5*v(vdd)[0]
let v90 = 0.9*v(vddp)[0]
let vph = 0.5*v(vddp)[0]
let v10 = 0.1*v(vddp)[0]
meas tran te1 when v(wle)=$&vh rise=1
meas tran te2 when v(wle)=$&vh rise=2
meas tran te3 when v(wle)=$&vh rise=3
meas tran te4 when v(wle)=$&vh rise=4
meas tran tw12 when v(wl12)=$&v90 rise=1
meas tran tw13 when v(wl13)=$&v90 rise=1
meas tran tw14 when v(wl14)=$&v90 rise=1
meas tran tw15 when v(wl15)=$&v90 rise=1
let d12 = (tw12 - te1)*1e9
let d13 = (tw13 - te2)*1e9
let d14 = (tw14 - te3)*1e9
let d15 = (tw15 - te4)*1e9
let t_wl_ns = max(max(d12, d13), max(d14, d15))
* each of wl12..wl15 outside its own access (row 12's from 0 until the next wle, 6.9 ns: its WL falls within
* 2.5 ns of wle), and wl0..wl11 throughout
meas tran m12 max v(wl12) from=6.9n to=22.5n
meas tran m13a max v(wl13) from=0 to=6.9n
meas tran m13b max v(wl13) from=11.9n to=22.5n
meas tran m14a max v(wl14) from=0 to=11.9n
meas tran m14b max v(wl14) from=16.9n to=22.5n
meas tran m15 max v(wl15) from=0 to=16.9n
let others = max(max(max(m12, m13a), max(m13b, m14a)), max(m14b, m15))
foreach n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
  let others = max(others, vecmax(v($n)))
end
echo "rowdec_wl: rows 12 13 14 15 took $&d12 $&d13 $&d14 $&d15 ns; the others reached $&others V"
if others < 0.2*vh
  print t_wl_ns
else
  echo "rowdec_wl: another word line rose over 10 % of VDDP; no figure"
end
* the fall after sae: wl15 must have reached 90 % of VDDP before sae's half-rail point
meas tran tsae when v(sae)=$&vph rise=1
meas tran tk15 when v(wl15)=$&v10 fall=1 td=19n
let t_wl_kill_ns = (tk15 - tsae)*1e9
meas tran ts10 when v(sae)=$&v10 rise=1
meas tran ts90 when v(sae)=$&v90 rise=1
let dsae = (ts90 - ts10)*1e9
echo "rowdec_wl: sae's own edge at the pin, 10 to 90 % of VDDP, took $&dsae ns"
if tw15 < tsae
  print t_wl_kill_ns
else
  echo "rowdec_wl: wl15 was not up at 90 % of VDDP when sae rose; no kill figure"
end
.endc
.end
