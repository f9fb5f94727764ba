* certa: 16-word x 16-bit SRAM hard macro with retention power gating (architecture, sections 1 to 3).
* Pins as architecture section 2: vdd, vss main rail and ground; vret the 0.7 V retention rail; clk 4 MHz;
* por_n asynchronous reset; pd power-down request; cs, we, a0..a3, d0..d15 access inputs (gates only);
* q0..q15 read data (10 fF each); ready. Domains: vdd (controller, clamps), vddp (periphery, header),
* vdda (array, from vdd or vret), vmax (always-on, the higher of vdd and vret).
* The blocks are separate cells (spice/certa_*.sp; the controller, spice/certa_ctrl.sp, is the flow's
* routed standard cells on transistors); this file holds only the two levels above them.

* certa_core: the array and its periphery on vddp / vdda, without controller and power switches;
* the read-path reference and the whole macro share it.
.subckt certa_core clk cs we pd ready pre_en pwr_on a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp vdda vdd vss
xtim clk cs we pd ready pre_en rbl gclk pre_n wle rle wen sae vddp vss certa_timing
xio gclk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_on vddp vdd vss certa_io
xdec ar0 ar1 ar2 ar3 wle rle sae ready wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd vss certa_rowdec
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl pre_n vdda vddp vss certa_array
* Wire loads of the long nets outside the drawn blocks (the array's, the row decoder's and the write drivers' own
* wiring comes from their extraction). Floorplan (architecture, section 11; design review, case D16): the drawn
* array is 53.8 um wide (17 columns of 2.98 um, the replica column the farthest, three 0.70 um tap gaps and a
* 1.0 um decoder-side strip) and 52.0 um tall (its vss bus at the bottom, the rwl dummy row, 16 rows with three
* twist strips, a vss dummy row and the precharge row at the top). It brings its bitlines, rbl and the
* precharge row out on its top edge, so the write drivers, SAs, registers and Q drivers sit above it at the
* column pitch, the row decoder runs up its column-0 side, and certa_timing sits in the corner above the
* decoder. Wire: 0.24 fF/um, a Metal2 line between neighbours over dense Metal1, as the drawn bitlines extract.
csae sae vss 14.4f         ; sae: 60 um, timing to 16 SAs across the array width
cwen wen vss 14.4f         ; wen: 60 um, timing to 16 write drivers (32 gates) across the width
cpre pre_n vss 2.4f     ; pre_n: 10 um, timing to the precharge row on the array's top edge beside it (its run along the 49 gates is extracted)
cclk clk vss 16.8f       ; CLK: 70 um, pin to the timing block (its accept flip-flop and clock gate) and the controller
cgclk gclk vss 14.4f     ; gclk: 60 um, the timing block's clock gate to the 20 address and data registers along the array
* rwl is the array's drawn dummy row (its wiring and its 32 access gates are in the array's extraction), driven
* by the decoder's replica row where they abut: no wire load of its own (design review, case D10)
crbl rbl vss 13.2f        ; rbl: 55 um, the replica column's top back along the column periphery to the timing block
crdy ready vss 14.4f       ; ready: 60 um, to the timing block, the decoder's clamp inverter and 16 SA clears
xwd0 bl0 blb0 dr0 wen vddp vss certa_wdrv
xwd1 bl1 blb1 dr1 wen vddp vss certa_wdrv
xwd2 bl2 blb2 dr2 wen vddp vss certa_wdrv
xwd3 bl3 blb3 dr3 wen vddp vss certa_wdrv
xwd4 bl4 blb4 dr4 wen vddp vss certa_wdrv
xwd5 bl5 blb5 dr5 wen vddp vss certa_wdrv
xwd6 bl6 blb6 dr6 wen vddp vss certa_wdrv
xwd7 bl7 blb7 dr7 wen vddp vss certa_wdrv
xwd8 bl8 blb8 dr8 wen vddp vss certa_wdrv
xwd9 bl9 blb9 dr9 wen vddp vss certa_wdrv
xwd10 bl10 blb10 dr10 wen vddp vss certa_wdrv
xwd11 bl11 blb11 dr11 wen vddp vss certa_wdrv
xwd12 bl12 blb12 dr12 wen vddp vss certa_wdrv
xwd13 bl13 blb13 dr13 wen vddp vss certa_wdrv
xwd14 bl14 blb14 dr14 wen vddp vss certa_wdrv
xwd15 bl15 blb15 dr15 wen vddp vss certa_wdrv
xsa0 bl0 blb0 sae ready s0 vddp vss certa_sa
xsa1 bl1 blb1 sae ready s1 vddp vss certa_sa
xsa2 bl2 blb2 sae ready s2 vddp vss certa_sa
xsa3 bl3 blb3 sae ready s3 vddp vss certa_sa
xsa4 bl4 blb4 sae ready s4 vddp vss certa_sa
xsa5 bl5 blb5 sae ready s5 vddp vss certa_sa
xsa6 bl6 blb6 sae ready s6 vddp vss certa_sa
xsa7 bl7 blb7 sae ready s7 vddp vss certa_sa
xsa8 bl8 blb8 sae ready s8 vddp vss certa_sa
xsa9 bl9 blb9 sae ready s9 vddp vss certa_sa
xsa10 bl10 blb10 sae ready s10 vddp vss certa_sa
xsa11 bl11 blb11 sae ready s11 vddp vss certa_sa
xsa12 bl12 blb12 sae ready s12 vddp vss certa_sa
xsa13 bl13 blb13 sae ready s13 vddp vss certa_sa
xsa14 bl14 blb14 sae ready s14 vddp vss certa_sa
xsa15 bl15 blb15 sae ready s15 vddp vss certa_sa
.ends certa_core

.subckt certa vdd vss vret clk por_n pd cs we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready
xctrl clk por_n pd pwr_on arr_on pre_en ready vdd vss certa_ctrl
xpwr vdd vret vdda vddp vmax pwr_on arr_on vss certa_power
xcore clk cs we pd ready pre_en pwr_on a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddp vdda vdd vss certa_core
.ends certa
