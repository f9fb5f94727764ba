certa bl_split: far word line to a 100 mV split on every column, both polarities, extracted array
* wl15 is driven from the row decoder's side by the decoder's last WL stage (certa_inv wn=0.3u wp=0.45u,
* certa_rowdec), its input a 1 ns edge. Two copies of the array read row 15 at once:
*   a0: every column reads 0 (row 15 holds 0x0000): bl falls on every column, so both neighbours' bl fall too;
*   a1: every column reads 1 (row 15 holds 0xFFFF): blb falls on every column;
* in each every other cell of a column holds the opposite of the cell read, so its leak works against the
* split. These are the patterns in which a column's neighbours fall on the same line as its own falling
* line: the first cut's bitline coupling took up to a quarter of a 100 mV split there (architecture,
* section 10; design review, cases D4, D15 and E3); a pattern with alternate columns cancels in the twisted
* pairs just as it did in the first cut's helping neighbours. Between them the two copies read every column
* in both polarities. Every column carries its sense amplifier (sae = 0: isolation devices on, ready = 1) and
* write driver (wen = 0), as in the macro. Bitlines are precharged by the array's own PMOS (pre_n low at the
* operating point and to 0.5 ns), then float during the read (pre_n high from 0.6 ns); the WL driver's input
* falls from 1 to 2 ns.
* t_split_ns: wl15 at VDD/2 to a 100 mV split, the worst column of either copy (architecture, section 4: 1 ns
* at slow). Also printed: the worst column's time in each copy (t_all0_ns, t_all1_ns), that column's number
* (col_all0, col_all1), and hi_fall_mv: how far the line that should stay high fell from wl15's VDD/2 point
* to its column's 100 mV split, the most over every column of both copies. With twisted pairs the
* neighbours' falling lines couple about equally into both lines of an inner column (3.2 to 3.3 fF each, of
* a line's 16 fF), so this fall is mostly common to the pair; the split, and t_split_ns, carry the rest.
* Storage nodes are the extracted netlist's flat names (schematic xr15c15/q becomes xr15c15_q).
.include $ROOT/spice/certa_gates.sp
.include $ROOT/spice/certa_sa.sp
.include $ROOT/spice/certa_wdrv.sp
* copy a0
xa0 a0bl0 a0bl1 a0bl2 a0bl3 a0bl4 a0bl5 a0bl6 a0bl7 a0bl8 a0bl9 a0bl10 a0bl11 a0bl12 a0bl13 a0bl14 a0bl15
+ a0blb0 a0blb1 a0blb2 a0blb3 a0blb4 a0blb5 a0blb6 a0blb7 a0blb8 a0blb9 a0blb10 a0blb11 a0blb12 a0blb13 a0blb14 a0blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 a0wl15 0 a0rbl pre_n vdda vddp 0 certa_array
xa0drv wlb a0wl15 vddp 0 certa_inv wn=0.3u wp=0.45u       ; the decoder's WL driver stage
xa0sa0 a0bl0 a0blb0 0 vddp a0q0 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd0 a0bl0 a0blb0 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa1 a0bl1 a0blb1 0 vddp a0q1 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd1 a0bl1 a0blb1 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa2 a0bl2 a0blb2 0 vddp a0q2 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd2 a0bl2 a0blb2 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa3 a0bl3 a0blb3 0 vddp a0q3 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd3 a0bl3 a0blb3 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa4 a0bl4 a0blb4 0 vddp a0q4 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd4 a0bl4 a0blb4 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa5 a0bl5 a0blb5 0 vddp a0q5 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd5 a0bl5 a0blb5 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa6 a0bl6 a0blb6 0 vddp a0q6 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd6 a0bl6 a0blb6 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa7 a0bl7 a0blb7 0 vddp a0q7 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd7 a0bl7 a0blb7 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa8 a0bl8 a0blb8 0 vddp a0q8 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd8 a0bl8 a0blb8 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa9 a0bl9 a0blb9 0 vddp a0q9 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd9 a0bl9 a0blb9 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa10 a0bl10 a0blb10 0 vddp a0q10 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd10 a0bl10 a0blb10 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa11 a0bl11 a0blb11 0 vddp a0q11 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd11 a0bl11 a0blb11 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa12 a0bl12 a0blb12 0 vddp a0q12 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd12 a0bl12 a0blb12 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa13 a0bl13 a0blb13 0 vddp a0q13 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd13 a0bl13 a0blb13 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa14 a0bl14 a0blb14 0 vddp a0q14 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd14 a0bl14 a0blb14 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa0sa15 a0bl15 a0blb15 0 vddp a0q15 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa0wd15 a0bl15 a0blb15 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
* copy a1
xa1 a1bl0 a1bl1 a1bl2 a1bl3 a1bl4 a1bl5 a1bl6 a1bl7 a1bl8 a1bl9 a1bl10 a1bl11 a1bl12 a1bl13 a1bl14 a1bl15
+ a1blb0 a1blb1 a1blb2 a1blb3 a1blb4 a1blb5 a1blb6 a1blb7 a1blb8 a1blb9 a1blb10 a1blb11 a1blb12 a1blb13 a1blb14 a1blb15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 a1wl15 0 a1rbl pre_n vdda vddp 0 certa_array
xa1drv wlb a1wl15 vddp 0 certa_inv wn=0.3u wp=0.45u       ; the decoder's WL driver stage
xa1sa0 a1bl0 a1blb0 0 vddp a1q0 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd0 a1bl0 a1blb0 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa1 a1bl1 a1blb1 0 vddp a1q1 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd1 a1bl1 a1blb1 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa2 a1bl2 a1blb2 0 vddp a1q2 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd2 a1bl2 a1blb2 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa3 a1bl3 a1blb3 0 vddp a1q3 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd3 a1bl3 a1blb3 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa4 a1bl4 a1blb4 0 vddp a1q4 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd4 a1bl4 a1blb4 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa5 a1bl5 a1blb5 0 vddp a1q5 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd5 a1bl5 a1blb5 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa6 a1bl6 a1blb6 0 vddp a1q6 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd6 a1bl6 a1blb6 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa7 a1bl7 a1blb7 0 vddp a1q7 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd7 a1bl7 a1blb7 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa8 a1bl8 a1blb8 0 vddp a1q8 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd8 a1bl8 a1blb8 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa9 a1bl9 a1blb9 0 vddp a1q9 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd9 a1bl9 a1blb9 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa10 a1bl10 a1blb10 0 vddp a1q10 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd10 a1bl10 a1blb10 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa11 a1bl11 a1blb11 0 vddp a1q11 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd11 a1bl11 a1blb11 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa12 a1bl12 a1blb12 0 vddp a1q12 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd12 a1bl12 a1blb12 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa13 a1bl13 a1blb13 0 vddp a1q13 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd13 a1bl13 a1blb13 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa14 a1bl14 a1blb14 0 vddp a1q14 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd14 a1bl14 a1blb14 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
xa1sa15 a1bl15 a1blb15 0 vddp a1q15 vddp 0 certa_sa     ; bl blb sae ready q vddp vss: sae = 0, ready = 1
xa1wd15 a1bl15 a1blb15 0 0 vddp 0 certa_wdrv           ; bl blb d wen vddp vss: wen = 0
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vpre pre_n 0 pwl(0 0 0.5n 0 0.6n {vdd})
vwlb wlb 0 pwl(0 {vdd} 1n {vdd} 2n 0)
* preloads: row 15 holds the pattern, rows 0 to 14 its complement, column by column
.ic v(xa0.xr0c0_q)={1*vdd} v(xa0.xr0c0_qb)={0*vdd} v(xa0.xr0c1_q)={1*vdd} v(xa0.xr0c1_qb)={0*vdd} v(xa0.xr0c2_q)={1*vdd} v(xa0.xr0c2_qb)={0*vdd} v(xa0.xr0c3_q)={1*vdd} v(xa0.xr0c3_qb)={0*vdd} v(xa0.xr0c4_q)={1*vdd} v(xa0.xr0c4_qb)={0*vdd} v(xa0.xr0c5_q)={1*vdd} v(xa0.xr0c5_qb)={0*vdd} v(xa0.xr0c6_q)={1*vdd} v(xa0.xr0c6_qb)={0*vdd} v(xa0.xr0c7_q)={1*vdd} v(xa0.xr0c7_qb)={0*vdd}
.ic v(xa0.xr0c8_q)={1*vdd} v(xa0.xr0c8_qb)={0*vdd} v(xa0.xr0c9_q)={1*vdd} v(xa0.xr0c9_qb)={0*vdd} v(xa0.xr0c10_q)={1*vdd} v(xa0.xr0c10_qb)={0*vdd} v(xa0.xr0c11_q)={1*vdd} v(xa0.xr0c11_qb)={0*vdd} v(xa0.xr0c12_q)={1*vdd} v(xa0.xr0c12_qb)={0*vdd} v(xa0.xr0c13_q)={1*vdd} v(xa0.xr0c13_qb)={0*vdd} v(xa0.xr0c14_q)={1*vdd} v(xa0.xr0c14_qb)={0*vdd} v(xa0.xr0c15_q)={1*vdd} v(xa0.xr0c15_qb)={0*vdd}
.ic v(xa0.xr1c0_q)={1*vdd} v(xa0.xr1c0_qb)={0*vdd} v(xa0.xr1c1_q)={1*vdd} v(xa0.xr1c1_qb)={0*vdd} v(xa0.xr1c2_q)={1*vdd} v(xa0.xr1c2_qb)={0*vdd} v(xa0.xr1c3_q)={1*vdd} v(xa0.xr1c3_qb)={0*vdd} v(xa0.xr1c4_q)={1*vdd} v(xa0.xr1c4_qb)={0*vdd} v(xa0.xr1c5_q)={1*vdd} v(xa0.xr1c5_qb)={0*vdd} v(xa0.xr1c6_q)={1*vdd} v(xa0.xr1c6_qb)={0*vdd} v(xa0.xr1c7_q)={1*vdd} v(xa0.xr1c7_qb)={0*vdd}
.ic v(xa0.xr1c8_q)={1*vdd} v(xa0.xr1c8_qb)={0*vdd} v(xa0.xr1c9_q)={1*vdd} v(xa0.xr1c9_qb)={0*vdd} v(xa0.xr1c10_q)={1*vdd} v(xa0.xr1c10_qb)={0*vdd} v(xa0.xr1c11_q)={1*vdd} v(xa0.xr1c11_qb)={0*vdd} v(xa0.xr1c12_q)={1*vdd} v(xa0.xr1c12_qb)={0*vdd} v(xa0.xr1c13_q)={1*vdd} v(xa0.xr1c13_qb)={0*vdd} v(xa0.xr1c14_q)={1*vdd} v(xa0.xr1c14_qb)={0*vdd} v(xa0.xr1c15_q)={1*vdd} v(xa0.xr1c15_qb)={0*vdd}
.ic v(xa0.xr2c0_q)={1*vdd} v(xa0.xr2c0_qb)={0*vdd} v(xa0.xr2c1_q)={1*vdd} v(xa0.xr2c1_qb)={0*vdd} v(xa0.xr2c2_q)={1*vdd} v(xa0.xr2c2_qb)={0*vdd} v(xa0.xr2c3_q)={1*vdd} v(xa0.xr2c3_qb)={0*vdd} v(xa0.xr2c4_q)={1*vdd} v(xa0.xr2c4_qb)={0*vdd} v(xa0.xr2c5_q)={1*vdd} v(xa0.xr2c5_qb)={0*vdd} v(xa0.xr2c6_q)={1*vdd} v(xa0.xr2c6_qb)={0*vdd} v(xa0.xr2c7_q)={1*vdd} v(xa0.xr2c7_qb)={0*vdd}
.ic v(xa0.xr2c8_q)={1*vdd} v(xa0.xr2c8_qb)={0*vdd} v(xa0.xr2c9_q)={1*vdd} v(xa0.xr2c9_qb)={0*vdd} v(xa0.xr2c10_q)={1*vdd} v(xa0.xr2c10_qb)={0*vdd} v(xa0.xr2c11_q)={1*vdd} v(xa0.xr2c11_qb)={0*vdd} v(xa0.xr2c12_q)={1*vdd} v(xa0.xr2c12_qb)={0*vdd} v(xa0.xr2c13_q)={1*vdd} v(xa0.xr2c13_qb)={0*vdd} v(xa0.xr2c14_q)={1*vdd} v(xa0.xr2c14_qb)={0*vdd} v(xa0.xr2c15_q)={1*vdd} v(xa0.xr2c15_qb)={0*vdd}
.ic v(xa0.xr3c0_q)={1*vdd} v(xa0.xr3c0_qb)={0*vdd} v(xa0.xr3c1_q)={1*vdd} v(xa0.xr3c1_qb)={0*vdd} v(xa0.xr3c2_q)={1*vdd} v(xa0.xr3c2_qb)={0*vdd} v(xa0.xr3c3_q)={1*vdd} v(xa0.xr3c3_qb)={0*vdd} v(xa0.xr3c4_q)={1*vdd} v(xa0.xr3c4_qb)={0*vdd} v(xa0.xr3c5_q)={1*vdd} v(xa0.xr3c5_qb)={0*vdd} v(xa0.xr3c6_q)={1*vdd} v(xa0.xr3c6_qb)={0*vdd} v(xa0.xr3c7_q)={1*vdd} v(xa0.xr3c7_qb)={0*vdd}
.ic v(xa0.xr3c8_q)={1*vdd} v(xa0.xr3c8_qb)={0*vdd} v(xa0.xr3c9_q)={1*vdd} v(xa0.xr3c9_qb)={0*vdd} v(xa0.xr3c10_q)={1*vdd} v(xa0.xr3c10_qb)={0*vdd} v(xa0.xr3c11_q)={1*vdd} v(xa0.xr3c11_qb)={0*vdd} v(xa0.xr3c12_q)={1*vdd} v(xa0.xr3c12_qb)={0*vdd} v(xa0.xr3c13_q)={1*vdd} v(xa0.xr3c13_qb)={0*vdd} v(xa0.xr3c14_q)={1*vdd} v(xa0.xr3c14_qb)={0*vdd} v(xa0.xr3c15_q)={1*vdd} v(xa0.xr3c15_qb)={0*vdd}
.ic v(xa0.xr4c0_q)={1*vdd} v(xa0.xr4c0_qb)={0*vdd} v(xa0.xr4c1_q)={1*vdd} v(xa0.xr4c1_qb)={0*vdd} v(xa0.xr4c2_q)={1*vdd} v(xa0.xr4c2_qb)={0*vdd} v(xa0.xr4c3_q)={1*vdd} v(xa0.xr4c3_qb)={0*vdd} v(xa0.xr4c4_q)={1*vdd} v(xa0.xr4c4_qb)={0*vdd} v(xa0.xr4c5_q)={1*vdd} v(xa0.xr4c5_qb)={0*vdd} v(xa0.xr4c6_q)={1*vdd} v(xa0.xr4c6_qb)={0*vdd} v(xa0.xr4c7_q)={1*vdd} v(xa0.xr4c7_qb)={0*vdd}
.ic v(xa0.xr4c8_q)={1*vdd} v(xa0.xr4c8_qb)={0*vdd} v(xa0.xr4c9_q)={1*vdd} v(xa0.xr4c9_qb)={0*vdd} v(xa0.xr4c10_q)={1*vdd} v(xa0.xr4c10_qb)={0*vdd} v(xa0.xr4c11_q)={1*vdd} v(xa0.xr4c11_qb)={0*vdd} v(xa0.xr4c12_q)={1*vdd} v(xa0.xr4c12_qb)={0*vdd} v(xa0.xr4c13_q)={1*vdd} v(xa0.xr4c13_qb)={0*vdd} v(xa0.xr4c14_q)={1*vdd} v(xa0.xr4c14_qb)={0*vdd} v(xa0.xr4c15_q)={1*vdd} v(xa0.xr4c15_qb)={0*vdd}
.ic v(xa0.xr5c0_q)={1*vdd} v(xa0.xr5c0_qb)={0*vdd} v(xa0.xr5c1_q)={1*vdd} v(xa0.xr5c1_qb)={0*vdd} v(xa0.xr5c2_q)={1*vdd} v(xa0.xr5c2_qb)={0*vdd} v(xa0.xr5c3_q)={1*vdd} v(xa0.xr5c3_qb)={0*vdd} v(xa0.xr5c4_q)={1*vdd} v(xa0.xr5c4_qb)={0*vdd} v(xa0.xr5c5_q)={1*vdd} v(xa0.xr5c5_qb)={0*vdd} v(xa0.xr5c6_q)={1*vdd} v(xa0.xr5c6_qb)={0*vdd} v(xa0.xr5c7_q)={1*vdd} v(xa0.xr5c7_qb)={0*vdd}
.ic v(xa0.xr5c8_q)={1*vdd} v(xa0.xr5c8_qb)={0*vdd} v(xa0.xr5c9_q)={1*vdd} v(xa0.xr5c9_qb)={0*vdd} v(xa0.xr5c10_q)={1*vdd} v(xa0.xr5c10_qb)={0*vdd} v(xa0.xr5c11_q)={1*vdd} v(xa0.xr5c11_qb)={0*vdd} v(xa0.xr5c12_q)={1*vdd} v(xa0.xr5c12_qb)={0*vdd} v(xa0.xr5c13_q)={1*vdd} v(xa0.xr5c13_qb)={0*vdd} v(xa0.xr5c14_q)={1*vdd} v(xa0.xr5c14_qb)={0*vdd} v(xa0.xr5c15_q)={1*vdd} v(xa0.xr5c15_qb)={0*vdd}
.ic v(xa0.xr6c0_q)={1*vdd} v(xa0.xr6c0_qb)={0*vdd} v(xa0.xr6c1_q)={1*vdd} v(xa0.xr6c1_qb)={0*vdd} v(xa0.xr6c2_q)={1*vdd} v(xa0.xr6c2_qb)={0*vdd} v(xa0.xr6c3_q)={1*vdd} v(xa0.xr6c3_qb)={0*vdd} v(xa0.xr6c4_q)={1*vdd} v(xa0.xr6c4_qb)={0*vdd} v(xa0.xr6c5_q)={1*vdd} v(xa0.xr6c5_qb)={0*vdd} v(xa0.xr6c6_q)={1*vdd} v(xa0.xr6c6_qb)={0*vdd} v(xa0.xr6c7_q)={1*vdd} v(xa0.xr6c7_qb)={0*vdd}
.ic v(xa0.xr6c8_q)={1*vdd} v(xa0.xr6c8_qb)={0*vdd} v(xa0.xr6c9_q)={1*vdd} v(xa0.xr6c9_qb)={0*vdd} v(xa0.xr6c10_q)={1*vdd} v(xa0.xr6c10_qb)={0*vdd} v(xa0.xr6c11_q)={1*vdd} v(xa0.xr6c11_qb)={0*vdd} v(xa0.xr6c12_q)={1*vdd} v(xa0.xr6c12_qb)={0*vdd} v(xa0.xr6c13_q)={1*vdd} v(xa0.xr6c13_qb)={0*vdd} v(xa0.xr6c14_q)={1*vdd} v(xa0.xr6c14_qb)={0*vdd} v(xa0.xr6c15_q)={1*vdd} v(xa0.xr6c15_qb)={0*vdd}
.ic v(xa0.xr7c0_q)={1*vdd} v(xa0.xr7c0_qb)={0*vdd} v(xa0.xr7c1_q)={1*vdd} v(xa0.xr7c1_qb)={0*vdd} v(xa0.xr7c2_q)={1*vdd} v(xa0.xr7c2_qb)={0*vdd} v(xa0.xr7c3_q)={1*vdd} v(xa0.xr7c3_qb)={0*vdd} v(xa0.xr7c4_q)={1*vdd} v(xa0.xr7c4_qb)={0*vdd} v(xa0.xr7c5_q)={1*vdd} v(xa0.xr7c5_qb)={0*vdd} v(xa0.xr7c6_q)={1*vdd} v(xa0.xr7c6_qb)={0*vdd} v(xa0.xr7c7_q)={1*vdd} v(xa0.xr7c7_qb)={0*vdd}
.ic v(xa0.xr7c8_q)={1*vdd} v(xa0.xr7c8_qb)={0*vdd} v(xa0.xr7c9_q)={1*vdd} v(xa0.xr7c9_qb)={0*vdd} v(xa0.xr7c10_q)={1*vdd} v(xa0.xr7c10_qb)={0*vdd} v(xa0.xr7c11_q)={1*vdd} v(xa0.xr7c11_qb)={0*vdd} v(xa0.xr7c12_q)={1*vdd} v(xa0.xr7c12_qb)={0*vdd} v(xa0.xr7c13_q)={1*vdd} v(xa0.xr7c13_qb)={0*vdd} v(xa0.xr7c14_q)={1*vdd} v(xa0.xr7c14_qb)={0*vdd} v(xa0.xr7c15_q)={1*vdd} v(xa0.xr7c15_qb)={0*vdd}
.ic v(xa0.xr8c0_q)={1*vdd} v(xa0.xr8c0_qb)={0*vdd} v(xa0.xr8c1_q)={1*vdd} v(xa0.xr8c1_qb)={0*vdd} v(xa0.xr8c2_q)={1*vdd} v(xa0.xr8c2_qb)={0*vdd} v(xa0.xr8c3_q)={1*vdd} v(xa0.xr8c3_qb)={0*vdd} v(xa0.xr8c4_q)={1*vdd} v(xa0.xr8c4_qb)={0*vdd} v(xa0.xr8c5_q)={1*vdd} v(xa0.xr8c5_qb)={0*vdd} v(xa0.xr8c6_q)={1*vdd} v(xa0.xr8c6_qb)={0*vdd} v(xa0.xr8c7_q)={1*vdd} v(xa0.xr8c7_qb)={0*vdd}
.ic v(xa0.xr8c8_q)={1*vdd} v(xa0.xr8c8_qb)={0*vdd} v(xa0.xr8c9_q)={1*vdd} v(xa0.xr8c9_qb)={0*vdd} v(xa0.xr8c10_q)={1*vdd} v(xa0.xr8c10_qb)={0*vdd} v(xa0.xr8c11_q)={1*vdd} v(xa0.xr8c11_qb)={0*vdd} v(xa0.xr8c12_q)={1*vdd} v(xa0.xr8c12_qb)={0*vdd} v(xa0.xr8c13_q)={1*vdd} v(xa0.xr8c13_qb)={0*vdd} v(xa0.xr8c14_q)={1*vdd} v(xa0.xr8c14_qb)={0*vdd} v(xa0.xr8c15_q)={1*vdd} v(xa0.xr8c15_qb)={0*vdd}
.ic v(xa0.xr9c0_q)={1*vdd} v(xa0.xr9c0_qb)={0*vdd} v(xa0.xr9c1_q)={1*vdd} v(xa0.xr9c1_qb)={0*vdd} v(xa0.xr9c2_q)={1*vdd} v(xa0.xr9c2_qb)={0*vdd} v(xa0.xr9c3_q)={1*vdd} v(xa0.xr9c3_qb)={0*vdd} v(xa0.xr9c4_q)={1*vdd} v(xa0.xr9c4_qb)={0*vdd} v(xa0.xr9c5_q)={1*vdd} v(xa0.xr9c5_qb)={0*vdd} v(xa0.xr9c6_q)={1*vdd} v(xa0.xr9c6_qb)={0*vdd} v(xa0.xr9c7_q)={1*vdd} v(xa0.xr9c7_qb)={0*vdd}
.ic v(xa0.xr9c8_q)={1*vdd} v(xa0.xr9c8_qb)={0*vdd} v(xa0.xr9c9_q)={1*vdd} v(xa0.xr9c9_qb)={0*vdd} v(xa0.xr9c10_q)={1*vdd} v(xa0.xr9c10_qb)={0*vdd} v(xa0.xr9c11_q)={1*vdd} v(xa0.xr9c11_qb)={0*vdd} v(xa0.xr9c12_q)={1*vdd} v(xa0.xr9c12_qb)={0*vdd} v(xa0.xr9c13_q)={1*vdd} v(xa0.xr9c13_qb)={0*vdd} v(xa0.xr9c14_q)={1*vdd} v(xa0.xr9c14_qb)={0*vdd} v(xa0.xr9c15_q)={1*vdd} v(xa0.xr9c15_qb)={0*vdd}
.ic v(xa0.xr10c0_q)={1*vdd} v(xa0.xr10c0_qb)={0*vdd} v(xa0.xr10c1_q)={1*vdd} v(xa0.xr10c1_qb)={0*vdd} v(xa0.xr10c2_q)={1*vdd} v(xa0.xr10c2_qb)={0*vdd} v(xa0.xr10c3_q)={1*vdd} v(xa0.xr10c3_qb)={0*vdd} v(xa0.xr10c4_q)={1*vdd} v(xa0.xr10c4_qb)={0*vdd} v(xa0.xr10c5_q)={1*vdd} v(xa0.xr10c5_qb)={0*vdd} v(xa0.xr10c6_q)={1*vdd} v(xa0.xr10c6_qb)={0*vdd} v(xa0.xr10c7_q)={1*vdd} v(xa0.xr10c7_qb)={0*vdd}
.ic v(xa0.xr10c8_q)={1*vdd} v(xa0.xr10c8_qb)={0*vdd} v(xa0.xr10c9_q)={1*vdd} v(xa0.xr10c9_qb)={0*vdd} v(xa0.xr10c10_q)={1*vdd} v(xa0.xr10c10_qb)={0*vdd} v(xa0.xr10c11_q)={1*vdd} v(xa0.xr10c11_qb)={0*vdd} v(xa0.xr10c12_q)={1*vdd} v(xa0.xr10c12_qb)={0*vdd} v(xa0.xr10c13_q)={1*vdd} v(xa0.xr10c13_qb)={0*vdd} v(xa0.xr10c14_q)={1*vdd} v(xa0.xr10c14_qb)={0*vdd} v(xa0.xr10c15_q)={1*vdd} v(xa0.xr10c15_qb)={0*vdd}
.ic v(xa0.xr11c0_q)={1*vdd} v(xa0.xr11c0_qb)={0*vdd} v(xa0.xr11c1_q)={1*vdd} v(xa0.xr11c1_qb)={0*vdd} v(xa0.xr11c2_q)={1*vdd} v(xa0.xr11c2_qb)={0*vdd} v(xa0.xr11c3_q)={1*vdd} v(xa0.xr11c3_qb)={0*vdd} v(xa0.xr11c4_q)={1*vdd} v(xa0.xr11c4_qb)={0*vdd} v(xa0.xr11c5_q)={1*vdd} v(xa0.xr11c5_qb)={0*vdd} v(xa0.xr11c6_q)={1*vdd} v(xa0.xr11c6_qb)={0*vdd} v(xa0.xr11c7_q)={1*vdd} v(xa0.xr11c7_qb)={0*vdd}
.ic v(xa0.xr11c8_q)={1*vdd} v(xa0.xr11c8_qb)={0*vdd} v(xa0.xr11c9_q)={1*vdd} v(xa0.xr11c9_qb)={0*vdd} v(xa0.xr11c10_q)={1*vdd} v(xa0.xr11c10_qb)={0*vdd} v(xa0.xr11c11_q)={1*vdd} v(xa0.xr11c11_qb)={0*vdd} v(xa0.xr11c12_q)={1*vdd} v(xa0.xr11c12_qb)={0*vdd} v(xa0.xr11c13_q)={1*vdd} v(xa0.xr11c13_qb)={0*vdd} v(xa0.xr11c14_q)={1*vdd} v(xa0.xr11c14_qb)={0*vdd} v(xa0.xr11c15_q)={1*vdd} v(xa0.xr11c15_qb)={0*vdd}
.ic v(xa0.xr12c0_q)={1*vdd} v(xa0.xr12c0_qb)={0*vdd} v(xa0.xr12c1_q)={1*vdd} v(xa0.xr12c1_qb)={0*vdd} v(xa0.xr12c2_q)={1*vdd} v(xa0.xr12c2_qb)={0*vdd} v(xa0.xr12c3_q)={1*vdd} v(xa0.xr12c3_qb)={0*vdd} v(xa0.xr12c4_q)={1*vdd} v(xa0.xr12c4_qb)={0*vdd} v(xa0.xr12c5_q)={1*vdd} v(xa0.xr12c5_qb)={0*vdd} v(xa0.xr12c6_q)={1*vdd} v(xa0.xr12c6_qb)={0*vdd} v(xa0.xr12c7_q)={1*vdd} v(xa0.xr12c7_qb)={0*vdd}
.ic v(xa0.xr12c8_q)={1*vdd} v(xa0.xr12c8_qb)={0*vdd} v(xa0.xr12c9_q)={1*vdd} v(xa0.xr12c9_qb)={0*vdd} v(xa0.xr12c10_q)={1*vdd} v(xa0.xr12c10_qb)={0*vdd} v(xa0.xr12c11_q)={1*vdd} v(xa0.xr12c11_qb)={0*vdd} v(xa0.xr12c12_q)={1*vdd} v(xa0.xr12c12_qb)={0*vdd} v(xa0.xr12c13_q)={1*vdd} v(xa0.xr12c13_qb)={0*vdd} v(xa0.xr12c14_q)={1*vdd} v(xa0.xr12c14_qb)={0*vdd} v(xa0.xr12c15_q)={1*vdd} v(xa0.xr12c15_qb)={0*vdd}
.ic v(xa0.xr13c0_q)={1*vdd} v(xa0.xr13c0_qb)={0*vdd} v(xa0.xr13c1_q)={1*vdd} v(xa0.xr13c1_qb)={0*vdd} v(xa0.xr13c2_q)={1*vdd} v(xa0.xr13c2_qb)={0*vdd} v(xa0.xr13c3_q)={1*vdd} v(xa0.xr13c3_qb)={0*vdd} v(xa0.xr13c4_q)={1*vdd} v(xa0.xr13c4_qb)={0*vdd} v(xa0.xr13c5_q)={1*vdd} v(xa0.xr13c5_qb)={0*vdd} v(xa0.xr13c6_q)={1*vdd} v(xa0.xr13c6_qb)={0*vdd} v(xa0.xr13c7_q)={1*vdd} v(xa0.xr13c7_qb)={0*vdd}
.ic v(xa0.xr13c8_q)={1*vdd} v(xa0.xr13c8_qb)={0*vdd} v(xa0.xr13c9_q)={1*vdd} v(xa0.xr13c9_qb)={0*vdd} v(xa0.xr13c10_q)={1*vdd} v(xa0.xr13c10_qb)={0*vdd} v(xa0.xr13c11_q)={1*vdd} v(xa0.xr13c11_qb)={0*vdd} v(xa0.xr13c12_q)={1*vdd} v(xa0.xr13c12_qb)={0*vdd} v(xa0.xr13c13_q)={1*vdd} v(xa0.xr13c13_qb)={0*vdd} v(xa0.xr13c14_q)={1*vdd} v(xa0.xr13c14_qb)={0*vdd} v(xa0.xr13c15_q)={1*vdd} v(xa0.xr13c15_qb)={0*vdd}
.ic v(xa0.xr14c0_q)={1*vdd} v(xa0.xr14c0_qb)={0*vdd} v(xa0.xr14c1_q)={1*vdd} v(xa0.xr14c1_qb)={0*vdd} v(xa0.xr14c2_q)={1*vdd} v(xa0.xr14c2_qb)={0*vdd} v(xa0.xr14c3_q)={1*vdd} v(xa0.xr14c3_qb)={0*vdd} v(xa0.xr14c4_q)={1*vdd} v(xa0.xr14c4_qb)={0*vdd} v(xa0.xr14c5_q)={1*vdd} v(xa0.xr14c5_qb)={0*vdd} v(xa0.xr14c6_q)={1*vdd} v(xa0.xr14c6_qb)={0*vdd} v(xa0.xr14c7_q)={1*vdd} v(xa0.xr14c7_qb)={0*vdd}
.ic v(xa0.xr14c8_q)={1*vdd} v(xa0.xr14c8_qb)={0*vdd} v(xa0.xr14c9_q)={1*vdd} v(xa0.xr14c9_qb)={0*vdd} v(xa0.xr14c10_q)={1*vdd} v(xa0.xr14c10_qb)={0*vdd} v(xa0.xr14c11_q)={1*vdd} v(xa0.xr14c11_qb)={0*vdd} v(xa0.xr14c12_q)={1*vdd} v(xa0.xr14c12_qb)={0*vdd} v(xa0.xr14c13_q)={1*vdd} v(xa0.xr14c13_qb)={0*vdd} v(xa0.xr14c14_q)={1*vdd} v(xa0.xr14c14_qb)={0*vdd} v(xa0.xr14c15_q)={1*vdd} v(xa0.xr14c15_qb)={0*vdd}
.ic v(xa0.xr15c0_q)={0*vdd} v(xa0.xr15c0_qb)={1*vdd} v(xa0.xr15c1_q)={0*vdd} v(xa0.xr15c1_qb)={1*vdd} v(xa0.xr15c2_q)={0*vdd} v(xa0.xr15c2_qb)={1*vdd} v(xa0.xr15c3_q)={0*vdd} v(xa0.xr15c3_qb)={1*vdd} v(xa0.xr15c4_q)={0*vdd} v(xa0.xr15c4_qb)={1*vdd} v(xa0.xr15c5_q)={0*vdd} v(xa0.xr15c5_qb)={1*vdd} v(xa0.xr15c6_q)={0*vdd} v(xa0.xr15c6_qb)={1*vdd} v(xa0.xr15c7_q)={0*vdd} v(xa0.xr15c7_qb)={1*vdd}
.ic v(xa0.xr15c8_q)={0*vdd} v(xa0.xr15c8_qb)={1*vdd} v(xa0.xr15c9_q)={0*vdd} v(xa0.xr15c9_qb)={1*vdd} v(xa0.xr15c10_q)={0*vdd} v(xa0.xr15c10_qb)={1*vdd} v(xa0.xr15c11_q)={0*vdd} v(xa0.xr15c11_qb)={1*vdd} v(xa0.xr15c12_q)={0*vdd} v(xa0.xr15c12_qb)={1*vdd} v(xa0.xr15c13_q)={0*vdd} v(xa0.xr15c13_qb)={1*vdd} v(xa0.xr15c14_q)={0*vdd} v(xa0.xr15c14_qb)={1*vdd} v(xa0.xr15c15_q)={0*vdd} v(xa0.xr15c15_qb)={1*vdd}
.ic v(xa1.xr0c0_q)={0*vdd} v(xa1.xr0c0_qb)={1*vdd} v(xa1.xr0c1_q)={0*vdd} v(xa1.xr0c1_qb)={1*vdd} v(xa1.xr0c2_q)={0*vdd} v(xa1.xr0c2_qb)={1*vdd} v(xa1.xr0c3_q)={0*vdd} v(xa1.xr0c3_qb)={1*vdd} v(xa1.xr0c4_q)={0*vdd} v(xa1.xr0c4_qb)={1*vdd} v(xa1.xr0c5_q)={0*vdd} v(xa1.xr0c5_qb)={1*vdd} v(xa1.xr0c6_q)={0*vdd} v(xa1.xr0c6_qb)={1*vdd} v(xa1.xr0c7_q)={0*vdd} v(xa1.xr0c7_qb)={1*vdd}
.ic v(xa1.xr0c8_q)={0*vdd} v(xa1.xr0c8_qb)={1*vdd} v(xa1.xr0c9_q)={0*vdd} v(xa1.xr0c9_qb)={1*vdd} v(xa1.xr0c10_q)={0*vdd} v(xa1.xr0c10_qb)={1*vdd} v(xa1.xr0c11_q)={0*vdd} v(xa1.xr0c11_qb)={1*vdd} v(xa1.xr0c12_q)={0*vdd} v(xa1.xr0c12_qb)={1*vdd} v(xa1.xr0c13_q)={0*vdd} v(xa1.xr0c13_qb)={1*vdd} v(xa1.xr0c14_q)={0*vdd} v(xa1.xr0c14_qb)={1*vdd} v(xa1.xr0c15_q)={0*vdd} v(xa1.xr0c15_qb)={1*vdd}
.ic v(xa1.xr1c0_q)={0*vdd} v(xa1.xr1c0_qb)={1*vdd} v(xa1.xr1c1_q)={0*vdd} v(xa1.xr1c1_qb)={1*vdd} v(xa1.xr1c2_q)={0*vdd} v(xa1.xr1c2_qb)={1*vdd} v(xa1.xr1c3_q)={0*vdd} v(xa1.xr1c3_qb)={1*vdd} v(xa1.xr1c4_q)={0*vdd} v(xa1.xr1c4_qb)={1*vdd} v(xa1.xr1c5_q)={0*vdd} v(xa1.xr1c5_qb)={1*vdd} v(xa1.xr1c6_q)={0*vdd} v(xa1.xr1c6_qb)={1*vdd} v(xa1.xr1c7_q)={0*vdd} v(xa1.xr1c7_qb)={1*vdd}
.ic v(xa1.xr1c8_q)={0*vdd} v(xa1.xr1c8_qb)={1*vdd} v(xa1.xr1c9_q)={0*vdd} v(xa1.xr1c9_qb)={1*vdd} v(xa1.xr1c10_q)={0*vdd} v(xa1.xr1c10_qb)={1*vdd} v(xa1.xr1c11_q)={0*vdd} v(xa1.xr1c11_qb)={1*vdd} v(xa1.xr1c12_q)={0*vdd} v(xa1.xr1c12_qb)={1*vdd} v(xa1.xr1c13_q)={0*vdd} v(xa1.xr1c13_qb)={1*vdd} v(xa1.xr1c14_q)={0*vdd} v(xa1.xr1c14_qb)={1*vdd} v(xa1.xr1c15_q)={0*vdd} v(xa1.xr1c15_qb)={1*vdd}
.ic v(xa1.xr2c0_q)={0*vdd} v(xa1.xr2c0_qb)={1*vdd} v(xa1.xr2c1_q)={0*vdd} v(xa1.xr2c1_qb)={1*vdd} v(xa1.xr2c2_q)={0*vdd} v(xa1.xr2c2_qb)={1*vdd} v(xa1.xr2c3_q)={0*vdd} v(xa1.xr2c3_qb)={1*vdd} v(xa1.xr2c4_q)={0*vdd} v(xa1.xr2c4_qb)={1*vdd} v(xa1.xr2c5_q)={0*vdd} v(xa1.xr2c5_qb)={1*vdd} v(xa1.xr2c6_q)={0*vdd} v(xa1.xr2c6_qb)={1*vdd} v(xa1.xr2c7_q)={0*vdd} v(xa1.xr2c7_qb)={1*vdd}
.ic v(xa1.xr2c8_q)={0*vdd} v(xa1.xr2c8_qb)={1*vdd} v(xa1.xr2c9_q)={0*vdd} v(xa1.xr2c9_qb)={1*vdd} v(xa1.xr2c10_q)={0*vdd} v(xa1.xr2c10_qb)={1*vdd} v(xa1.xr2c11_q)={0*vdd} v(xa1.xr2c11_qb)={1*vdd} v(xa1.xr2c12_q)={0*vdd} v(xa1.xr2c12_qb)={1*vdd} v(xa1.xr2c13_q)={0*vdd} v(xa1.xr2c13_qb)={1*vdd} v(xa1.xr2c14_q)={0*vdd} v(xa1.xr2c14_qb)={1*vdd} v(xa1.xr2c15_q)={0*vdd} v(xa1.xr2c15_qb)={1*vdd}
.ic v(xa1.xr3c0_q)={0*vdd} v(xa1.xr3c0_qb)={1*vdd} v(xa1.xr3c1_q)={0*vdd} v(xa1.xr3c1_qb)={1*vdd} v(xa1.xr3c2_q)={0*vdd} v(xa1.xr3c2_qb)={1*vdd} v(xa1.xr3c3_q)={0*vdd} v(xa1.xr3c3_qb)={1*vdd} v(xa1.xr3c4_q)={0*vdd} v(xa1.xr3c4_qb)={1*vdd} v(xa1.xr3c5_q)={0*vdd} v(xa1.xr3c5_qb)={1*vdd} v(xa1.xr3c6_q)={0*vdd} v(xa1.xr3c6_qb)={1*vdd} v(xa1.xr3c7_q)={0*vdd} v(xa1.xr3c7_qb)={1*vdd}
.ic v(xa1.xr3c8_q)={0*vdd} v(xa1.xr3c8_qb)={1*vdd} v(xa1.xr3c9_q)={0*vdd} v(xa1.xr3c9_qb)={1*vdd} v(xa1.xr3c10_q)={0*vdd} v(xa1.xr3c10_qb)={1*vdd} v(xa1.xr3c11_q)={0*vdd} v(xa1.xr3c11_qb)={1*vdd} v(xa1.xr3c12_q)={0*vdd} v(xa1.xr3c12_qb)={1*vdd} v(xa1.xr3c13_q)={0*vdd} v(xa1.xr3c13_qb)={1*vdd} v(xa1.xr3c14_q)={0*vdd} v(xa1.xr3c14_qb)={1*vdd} v(xa1.xr3c15_q)={0*vdd} v(xa1.xr3c15_qb)={1*vdd}
.ic v(xa1.xr4c0_q)={0*vdd} v(xa1.xr4c0_qb)={1*vdd} v(xa1.xr4c1_q)={0*vdd} v(xa1.xr4c1_qb)={1*vdd} v(xa1.xr4c2_q)={0*vdd} v(xa1.xr4c2_qb)={1*vdd} v(xa1.xr4c3_q)={0*vdd} v(xa1.xr4c3_qb)={1*vdd} v(xa1.xr4c4_q)={0*vdd} v(xa1.xr4c4_qb)={1*vdd} v(xa1.xr4c5_q)={0*vdd} v(xa1.xr4c5_qb)={1*vdd} v(xa1.xr4c6_q)={0*vdd} v(xa1.xr4c6_qb)={1*vdd} v(xa1.xr4c7_q)={0*vdd} v(xa1.xr4c7_qb)={1*vdd}
.ic v(xa1.xr4c8_q)={0*vdd} v(xa1.xr4c8_qb)={1*vdd} v(xa1.xr4c9_q)={0*vdd} v(xa1.xr4c9_qb)={1*vdd} v(xa1.xr4c10_q)={0*vdd} v(xa1.xr4c10_qb)={1*vdd} v(xa1.xr4c11_q)={0*vdd} v(xa1.xr4c11_qb)={1*vdd} v(xa1.xr4c12_q)={0*vdd} v(xa1.xr4c12_qb)={1*vdd} v(xa1.xr4c13_q)={0*vdd} v(xa1.xr4c13_qb)={1*vdd} v(xa1.xr4c14_q)={0*vdd} v(xa1.xr4c14_qb)={1*vdd} v(xa1.xr4c15_q)={0*vdd} v(xa1.xr4c15_qb)={1*vdd}
.ic v(xa1.xr5c0_q)={0*vdd} v(xa1.xr5c0_qb)={1*vdd} v(xa1.xr5c1_q)={0*vdd} v(xa1.xr5c1_qb)={1*vdd} v(xa1.xr5c2_q)={0*vdd} v(xa1.xr5c2_qb)={1*vdd} v(xa1.xr5c3_q)={0*vdd} v(xa1.xr5c3_qb)={1*vdd} v(xa1.xr5c4_q)={0*vdd} v(xa1.xr5c4_qb)={1*vdd} v(xa1.xr5c5_q)={0*vdd} v(xa1.xr5c5_qb)={1*vdd} v(xa1.xr5c6_q)={0*vdd} v(xa1.xr5c6_qb)={1*vdd} v(xa1.xr5c7_q)={0*vdd} v(xa1.xr5c7_qb)={1*vdd}
.ic v(xa1.xr5c8_q)={0*vdd} v(xa1.xr5c8_qb)={1*vdd} v(xa1.xr5c9_q)={0*vdd} v(xa1.xr5c9_qb)={1*vdd} v(xa1.xr5c10_q)={0*vdd} v(xa1.xr5c10_qb)={1*vdd} v(xa1.xr5c11_q)={0*vdd} v(xa1.xr5c11_qb)={1*vdd} v(xa1.xr5c12_q)={0*vdd} v(xa1.xr5c12_qb)={1*vdd} v(xa1.xr5c13_q)={0*vdd} v(xa1.xr5c13_qb)={1*vdd} v(xa1.xr5c14_q)={0*vdd} v(xa1.xr5c14_qb)={1*vdd} v(xa1.xr5c15_q)={0*vdd} v(xa1.xr5c15_qb)={1*vdd}
.ic v(xa1.xr6c0_q)={0*vdd} v(xa1.xr6c0_qb)={1*vdd} v(xa1.xr6c1_q)={0*vdd} v(xa1.xr6c1_qb)={1*vdd} v(xa1.xr6c2_q)={0*vdd} v(xa1.xr6c2_qb)={1*vdd} v(xa1.xr6c3_q)={0*vdd} v(xa1.xr6c3_qb)={1*vdd} v(xa1.xr6c4_q)={0*vdd} v(xa1.xr6c4_qb)={1*vdd} v(xa1.xr6c5_q)={0*vdd} v(xa1.xr6c5_qb)={1*vdd} v(xa1.xr6c6_q)={0*vdd} v(xa1.xr6c6_qb)={1*vdd} v(xa1.xr6c7_q)={0*vdd} v(xa1.xr6c7_qb)={1*vdd}
.ic v(xa1.xr6c8_q)={0*vdd} v(xa1.xr6c8_qb)={1*vdd} v(xa1.xr6c9_q)={0*vdd} v(xa1.xr6c9_qb)={1*vdd} v(xa1.xr6c10_q)={0*vdd} v(xa1.xr6c10_qb)={1*vdd} v(xa1.xr6c11_q)={0*vdd} v(xa1.xr6c11_qb)={1*vdd} v(xa1.xr6c12_q)={0*vdd} v(xa1.xr6c12_qb)={1*vdd} v(xa1.xr6c13_q)={0*vdd} v(xa1.xr6c13_qb)={1*vdd} v(xa1.xr6c14_q)={0*vdd} v(xa1.xr6c14_qb)={1*vdd} v(xa1.xr6c15_q)={0*vdd} v(xa1.xr6c15_qb)={1*vdd}
.ic v(xa1.xr7c0_q)={0*vdd} v(xa1.xr7c0_qb)={1*vdd} v(xa1.xr7c1_q)={0*vdd} v(xa1.xr7c1_qb)={1*vdd} v(xa1.xr7c2_q)={0*vdd} v(xa1.xr7c2_qb)={1*vdd} v(xa1.xr7c3_q)={0*vdd} v(xa1.xr7c3_qb)={1*vdd} v(xa1.xr7c4_q)={0*vdd} v(xa1.xr7c4_qb)={1*vdd} v(xa1.xr7c5_q)={0*vdd} v(xa1.xr7c5_qb)={1*vdd} v(xa1.xr7c6_q)={0*vdd} v(xa1.xr7c6_qb)={1*vdd} v(xa1.xr7c7_q)={0*vdd} v(xa1.xr7c7_qb)={1*vdd}
.ic v(xa1.xr7c8_q)={0*vdd} v(xa1.xr7c8_qb)={1*vdd} v(xa1.xr7c9_q)={0*vdd} v(xa1.xr7c9_qb)={1*vdd} v(xa1.xr7c10_q)={0*vdd} v(xa1.xr7c10_qb)={1*vdd} v(xa1.xr7c11_q)={0*vdd} v(xa1.xr7c11_qb)={1*vdd} v(xa1.xr7c12_q)={0*vdd} v(xa1.xr7c12_qb)={1*vdd} v(xa1.xr7c13_q)={0*vdd} v(xa1.xr7c13_qb)={1*vdd} v(xa1.xr7c14_q)={0*vdd} v(xa1.xr7c14_qb)={1*vdd} v(xa1.xr7c15_q)={0*vdd} v(xa1.xr7c15_qb)={1*vdd}
.ic v(xa1.xr8c0_q)={0*vdd} v(xa1.xr8c0_qb)={1*vdd} v(xa1.xr8c1_q)={0*vdd} v(xa1.xr8c1_qb)={1*vdd} v(xa1.xr8c2_q)={0*vdd} v(xa1.xr8c2_qb)={1*vdd} v(xa1.xr8c3_q)={0*vdd} v(xa1.xr8c3_qb)={1*vdd} v(xa1.xr8c4_q)={0*vdd} v(xa1.xr8c4_qb)={1*vdd} v(xa1.xr8c5_q)={0*vdd} v(xa1.xr8c5_qb)={1*vdd} v(xa1.xr8c6_q)={0*vdd} v(xa1.xr8c6_qb)={1*vdd} v(xa1.xr8c7_q)={0*vdd} v(xa1.xr8c7_qb)={1*vdd}
.ic v(xa1.xr8c8_q)={0*vdd} v(xa1.xr8c8_qb)={1*vdd} v(xa1.xr8c9_q)={0*vdd} v(xa1.xr8c9_qb)={1*vdd} v(xa1.xr8c10_q)={0*vdd} v(xa1.xr8c10_qb)={1*vdd} v(xa1.xr8c11_q)={0*vdd} v(xa1.xr8c11_qb)={1*vdd} v(xa1.xr8c12_q)={0*vdd} v(xa1.xr8c12_qb)={1*vdd} v(xa1.xr8c13_q)={0*vdd} v(xa1.xr8c13_qb)={1*vdd} v(xa1.xr8c14_q)={0*vdd} v(xa1.xr8c14_qb)={1*vdd} v(xa1.xr8c15_q)={0*vdd} v(xa1.xr8c15_qb)={1*vdd}
.ic v(xa1.xr9c0_q)={0*vdd} v(xa1.xr9c0_qb)={1*vdd} v(xa1.xr9c1_q)={0*vdd} v(xa1.xr9c1_qb)={1*vdd} v(xa1.xr9c2_q)={0*vdd} v(xa1.xr9c2_qb)={1*vdd} v(xa1.xr9c3_q)={0*vdd} v(xa1.xr9c3_qb)={1*vdd} v(xa1.xr9c4_q)={0*vdd} v(xa1.xr9c4_qb)={1*vdd} v(xa1.xr9c5_q)={0*vdd} v(xa1.xr9c5_qb)={1*vdd} v(xa1.xr9c6_q)={0*vdd} v(xa1.xr9c6_qb)={1*vdd} v(xa1.xr9c7_q)={0*vdd} v(xa1.xr9c7_qb)={1*vdd}
.ic v(xa1.xr9c8_q)={0*vdd} v(xa1.xr9c8_qb)={1*vdd} v(xa1.xr9c9_q)={0*vdd} v(xa1.xr9c9_qb)={1*vdd} v(xa1.xr9c10_q)={0*vdd} v(xa1.xr9c10_qb)={1*vdd} v(xa1.xr9c11_q)={0*vdd} v(xa1.xr9c11_qb)={1*vdd} v(xa1.xr9c12_q)={0*vdd} v(xa1.xr9c12_qb)={1*vdd} v(xa1.xr9c13_q)={0*vdd} v(xa1.xr9c13_qb)={1*vdd} v(xa1.xr9c14_q)={0*vdd} v(xa1.xr9c14_qb)={1*vdd} v(xa1.xr9c15_q)={0*vdd} v(xa1.xr9c15_qb)={1*vdd}
.ic v(xa1.xr10c0_q)={0*vdd} v(xa1.xr10c0_qb)={1*vdd} v(xa1.xr10c1_q)={0*vdd} v(xa1.xr10c1_qb)={1*vdd} v(xa1.xr10c2_q)={0*vdd} v(xa1.xr10c2_qb)={1*vdd} v(xa1.xr10c3_q)={0*vdd} v(xa1.xr10c3_qb)={1*vdd} v(xa1.xr10c4_q)={0*vdd} v(xa1.xr10c4_qb)={1*vdd} v(xa1.xr10c5_q)={0*vdd} v(xa1.xr10c5_qb)={1*vdd} v(xa1.xr10c6_q)={0*vdd} v(xa1.xr10c6_qb)={1*vdd} v(xa1.xr10c7_q)={0*vdd} v(xa1.xr10c7_qb)={1*vdd}
.ic v(xa1.xr10c8_q)={0*vdd} v(xa1.xr10c8_qb)={1*vdd} v(xa1.xr10c9_q)={0*vdd} v(xa1.xr10c9_qb)={1*vdd} v(xa1.xr10c10_q)={0*vdd} v(xa1.xr10c10_qb)={1*vdd} v(xa1.xr10c11_q)={0*vdd} v(xa1.xr10c11_qb)={1*vdd} v(xa1.xr10c12_q)={0*vdd} v(xa1.xr10c12_qb)={1*vdd} v(xa1.xr10c13_q)={0*vdd} v(xa1.xr10c13_qb)={1*vdd} v(xa1.xr10c14_q)={0*vdd} v(xa1.xr10c14_qb)={1*vdd} v(xa1.xr10c15_q)={0*vdd} v(xa1.xr10c15_qb)={1*vdd}
.ic v(xa1.xr11c0_q)={0*vdd} v(xa1.xr11c0_qb)={1*vdd} v(xa1.xr11c1_q)={0*vdd} v(xa1.xr11c1_qb)={1*vdd} v(xa1.xr11c2_q)={0*vdd} v(xa1.xr11c2_qb)={1*vdd} v(xa1.xr11c3_q)={0*vdd} v(xa1.xr11c3_qb)={1*vdd} v(xa1.xr11c4_q)={0*vdd} v(xa1.xr11c4_qb)={1*vdd} v(xa1.xr11c5_q)={0*vdd} v(xa1.xr11c5_qb)={1*vdd} v(xa1.xr11c6_q)={0*vdd} v(xa1.xr11c6_qb)={1*vdd} v(xa1.xr11c7_q)={0*vdd} v(xa1.xr11c7_qb)={1*vdd}
.ic v(xa1.xr11c8_q)={0*vdd} v(xa1.xr11c8_qb)={1*vdd} v(xa1.xr11c9_q)={0*vdd} v(xa1.xr11c9_qb)={1*vdd} v(xa1.xr11c10_q)={0*vdd} v(xa1.xr11c10_qb)={1*vdd} v(xa1.xr11c11_q)={0*vdd} v(xa1.xr11c11_qb)={1*vdd} v(xa1.xr11c12_q)={0*vdd} v(xa1.xr11c12_qb)={1*vdd} v(xa1.xr11c13_q)={0*vdd} v(xa1.xr11c13_qb)={1*vdd} v(xa1.xr11c14_q)={0*vdd} v(xa1.xr11c14_qb)={1*vdd} v(xa1.xr11c15_q)={0*vdd} v(xa1.xr11c15_qb)={1*vdd}
.ic v(xa1.xr12c0_q)={0*vdd} v(xa1.xr12c0_qb)={1*vdd} v(xa1.xr12c1_q)={0*vdd} v(xa1.xr12c1_qb)={1*vdd} v(xa1.xr12c2_q)={0*vdd} v(xa1.xr12c2_qb)={1*vdd} v(xa1.xr12c3_q)={0*vdd} v(xa1.xr12c3_qb)={1*vdd} v(xa1.xr12c4_q)={0*vdd} v(xa1.xr12c4_qb)={1*vdd} v(xa1.xr12c5_q)={0*vdd} v(xa1.xr12c5_qb)={1*vdd} v(xa1.xr12c6_q)={0*vdd} v(xa1.xr12c6_qb)={1*vdd} v(xa1.xr12c7_q)={0*vdd} v(xa1.xr12c7_qb)={1*vdd}
.ic v(xa1.xr12c8_q)={0*vdd} v(xa1.xr12c8_qb)={1*vdd} v(xa1.xr12c9_q)={0*vdd} v(xa1.xr12c9_qb)={1*vdd} v(xa1.xr12c10_q)={0*vdd} v(xa1.xr12c10_qb)={1*vdd} v(xa1.xr12c11_q)={0*vdd} v(xa1.xr12c11_qb)={1*vdd} v(xa1.xr12c12_q)={0*vdd} v(xa1.xr12c12_qb)={1*vdd} v(xa1.xr12c13_q)={0*vdd} v(xa1.xr12c13_qb)={1*vdd} v(xa1.xr12c14_q)={0*vdd} v(xa1.xr12c14_qb)={1*vdd} v(xa1.xr12c15_q)={0*vdd} v(xa1.xr12c15_qb)={1*vdd}
.ic v(xa1.xr13c0_q)={0*vdd} v(xa1.xr13c0_qb)={1*vdd} v(xa1.xr13c1_q)={0*vdd} v(xa1.xr13c1_qb)={1*vdd} v(xa1.xr13c2_q)={0*vdd} v(xa1.xr13c2_qb)={1*vdd} v(xa1.xr13c3_q)={0*vdd} v(xa1.xr13c3_qb)={1*vdd} v(xa1.xr13c4_q)={0*vdd} v(xa1.xr13c4_qb)={1*vdd} v(xa1.xr13c5_q)={0*vdd} v(xa1.xr13c5_qb)={1*vdd} v(xa1.xr13c6_q)={0*vdd} v(xa1.xr13c6_qb)={1*vdd} v(xa1.xr13c7_q)={0*vdd} v(xa1.xr13c7_qb)={1*vdd}
.ic v(xa1.xr13c8_q)={0*vdd} v(xa1.xr13c8_qb)={1*vdd} v(xa1.xr13c9_q)={0*vdd} v(xa1.xr13c9_qb)={1*vdd} v(xa1.xr13c10_q)={0*vdd} v(xa1.xr13c10_qb)={1*vdd} v(xa1.xr13c11_q)={0*vdd} v(xa1.xr13c11_qb)={1*vdd} v(xa1.xr13c12_q)={0*vdd} v(xa1.xr13c12_qb)={1*vdd} v(xa1.xr13c13_q)={0*vdd} v(xa1.xr13c13_qb)={1*vdd} v(xa1.xr13c14_q)={0*vdd} v(xa1.xr13c14_qb)={1*vdd} v(xa1.xr13c15_q)={0*vdd} v(xa1.xr13c15_qb)={1*vdd}
.ic v(xa1.xr14c0_q)={0*vdd} v(xa1.xr14c0_qb)={1*vdd} v(xa1.xr14c1_q)={0*vdd} v(xa1.xr14c1_qb)={1*vdd} v(xa1.xr14c2_q)={0*vdd} v(xa1.xr14c2_qb)={1*vdd} v(xa1.xr14c3_q)={0*vdd} v(xa1.xr14c3_qb)={1*vdd} v(xa1.xr14c4_q)={0*vdd} v(xa1.xr14c4_qb)={1*vdd} v(xa1.xr14c5_q)={0*vdd} v(xa1.xr14c5_qb)={1*vdd} v(xa1.xr14c6_q)={0*vdd} v(xa1.xr14c6_qb)={1*vdd} v(xa1.xr14c7_q)={0*vdd} v(xa1.xr14c7_qb)={1*vdd}
.ic v(xa1.xr14c8_q)={0*vdd} v(xa1.xr14c8_qb)={1*vdd} v(xa1.xr14c9_q)={0*vdd} v(xa1.xr14c9_qb)={1*vdd} v(xa1.xr14c10_q)={0*vdd} v(xa1.xr14c10_qb)={1*vdd} v(xa1.xr14c11_q)={0*vdd} v(xa1.xr14c11_qb)={1*vdd} v(xa1.xr14c12_q)={0*vdd} v(xa1.xr14c12_qb)={1*vdd} v(xa1.xr14c13_q)={0*vdd} v(xa1.xr14c13_qb)={1*vdd} v(xa1.xr14c14_q)={0*vdd} v(xa1.xr14c14_qb)={1*vdd} v(xa1.xr14c15_q)={0*vdd} v(xa1.xr14c15_qb)={1*vdd}
.ic v(xa1.xr15c0_q)={1*vdd} v(xa1.xr15c0_qb)={0*vdd} v(xa1.xr15c1_q)={1*vdd} v(xa1.xr15c1_qb)={0*vdd} v(xa1.xr15c2_q)={1*vdd} v(xa1.xr15c2_qb)={0*vdd} v(xa1.xr15c3_q)={1*vdd} v(xa1.xr15c3_qb)={0*vdd} v(xa1.xr15c4_q)={1*vdd} v(xa1.xr15c4_qb)={0*vdd} v(xa1.xr15c5_q)={1*vdd} v(xa1.xr15c5_qb)={0*vdd} v(xa1.xr15c6_q)={1*vdd} v(xa1.xr15c6_qb)={0*vdd} v(xa1.xr15c7_q)={1*vdd} v(xa1.xr15c7_qb)={0*vdd}
.ic v(xa1.xr15c8_q)={1*vdd} v(xa1.xr15c8_qb)={0*vdd} v(xa1.xr15c9_q)={1*vdd} v(xa1.xr15c9_qb)={0*vdd} v(xa1.xr15c10_q)={1*vdd} v(xa1.xr15c10_qb)={0*vdd} v(xa1.xr15c11_q)={1*vdd} v(xa1.xr15c11_qb)={0*vdd} v(xa1.xr15c12_q)={1*vdd} v(xa1.xr15c12_qb)={0*vdd} v(xa1.xr15c13_q)={1*vdd} v(xa1.xr15c13_qb)={0*vdd} v(xa1.xr15c14_q)={1*vdd} v(xa1.xr15c14_qb)={0*vdd} v(xa1.xr15c15_q)={1*vdd} v(xa1.xr15c15_qb)={0*vdd}
.save v(vddp) v(wlb) v(a0wl15) v(a1wl15) v(a0bl0) v(a0bl1) v(a0bl2) v(a0bl3) v(a0bl4) v(a0bl5) v(a0bl6) v(a0bl7) v(a0bl8) v(a0bl9) v(a0bl10) v(a0bl11)
.save v(a0bl12) v(a0bl13) v(a0bl14) v(a0bl15) v(a0blb0) v(a0blb1) v(a0blb2) v(a0blb3) v(a0blb4) v(a0blb5) v(a0blb6) v(a0blb7) v(a0blb8) v(a0blb9) v(a0blb10) v(a0blb11)
.save v(a0blb12) v(a0blb13) v(a0blb14) v(a0blb15) v(xa0.xr15c0_q) v(xa0.xr15c1_q) v(xa0.xr15c2_q) v(xa0.xr15c3_q) v(xa0.xr15c4_q) v(xa0.xr15c5_q) v(xa0.xr15c6_q) v(xa0.xr15c7_q) v(xa0.xr15c8_q) v(xa0.xr15c9_q) v(xa0.xr15c10_q) v(xa0.xr15c11_q)
.save v(xa0.xr15c12_q) v(xa0.xr15c13_q) v(xa0.xr15c14_q) v(xa0.xr15c15_q) v(xa0.xr15c0_qb) v(xa0.xr15c1_qb) v(xa0.xr15c2_qb) v(xa0.xr15c3_qb) v(xa0.xr15c4_qb) v(xa0.xr15c5_qb) v(xa0.xr15c6_qb) v(xa0.xr15c7_qb) v(xa0.xr15c8_qb) v(xa0.xr15c9_qb) v(xa0.xr15c10_qb) v(xa0.xr15c11_qb)
.save v(xa0.xr15c12_qb) v(xa0.xr15c13_qb) v(xa0.xr15c14_qb) v(xa0.xr15c15_qb) v(a1bl0) v(a1bl1) v(a1bl2) v(a1bl3) v(a1bl4) v(a1bl5) v(a1bl6) v(a1bl7) v(a1bl8) v(a1bl9) v(a1bl10) v(a1bl11)
.save v(a1bl12) v(a1bl13) v(a1bl14) v(a1bl15) v(a1blb0) v(a1blb1) v(a1blb2) v(a1blb3) v(a1blb4) v(a1blb5) v(a1blb6) v(a1blb7) v(a1blb8) v(a1blb9) v(a1blb10) v(a1blb11)
.save v(a1blb12) v(a1blb13) v(a1blb14) v(a1blb15) v(xa1.xr15c0_q) v(xa1.xr15c1_q) v(xa1.xr15c2_q) v(xa1.xr15c3_q) v(xa1.xr15c4_q) v(xa1.xr15c5_q) v(xa1.xr15c6_q) v(xa1.xr15c7_q) v(xa1.xr15c8_q) v(xa1.xr15c9_q) v(xa1.xr15c10_q) v(xa1.xr15c11_q)
.save v(xa1.xr15c12_q) v(xa1.xr15c13_q) v(xa1.xr15c14_q) v(xa1.xr15c15_q) v(xa1.xr15c0_qb) v(xa1.xr15c1_qb) v(xa1.xr15c2_qb) v(xa1.xr15c3_qb) v(xa1.xr15c4_qb) v(xa1.xr15c5_qb) v(xa1.xr15c6_qb) v(xa1.xr15c7_qb) v(xa1.xr15c8_qb) v(xa1.xr15c9_qb) v(xa1.xr15c10_qb) v(xa1.xr15c11_qb)
.save v(xa1.xr15c12_qb) v(xa1.xr15c13_qb) v(xa1.xr15c14_qb) v(xa1.xr15c15_qb)
.control
set num_threads=1
* a 5 ps print step (and so largest step): 2 ps took 2.7 times the CPU time and moved the first cut's figure
* by under 0.3 % at typical, slow and fast
tran 5p 4n
let vh = 0.5*v(vddp)[0]
let ok = 1
let t_split_ns = -1
let hi_fall_mv = -1
* copy a0: every column reads 0, bl falls
let twl = -1
meas tran twl when v(a0wl15)=$&vh rise=1
if twl < 0
  echo "bl_split: wl15 of copy a0 never reached VDD/2"
  let ok = 0
end
let t_all0_ns = -1
let col_all0 = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let hi = v(a0blb$c)
  let lo = v(a0bl$c)
  let qok = (v(xa0.xr15c{$c}_q)[0] lt 0.1*vh) & (v(xa0.xr15c{$c}_qb)[0] gt 1.9*vh)
  if qok < 0.5
    echo "bl_split: cell r15c$c of copy a0 did not start at its preload (the .ic missed its node)"
    let ok = 0
  end
  let split = hi - lo
  let tsp = -1
  meas tran tsp when split=0.1 rise=1
  if tsp < 0
    echo "bl_split: column $c of copy a0 never reached a 100 mV split"
    let ok = 0
  else
    let tc = (tsp - twl)*1e9
    if tc > t_all0_ns
      let t_all0_ns = tc
      let col_all0 = $c
    end
    meas tran vhi find hi when split=0.1 rise=1
    meas tran vhw find hi when v(a0wl15)=$&vh rise=1
    let dc = (vhw - vhi)*1e3
    if dc > hi_fall_mv
      let hi_fall_mv = dc
    end
  end
end
if t_all0_ns > t_split_ns
  let t_split_ns = t_all0_ns
end
* copy a1: every column reads 1, blb falls
let twl = -1
meas tran twl when v(a1wl15)=$&vh rise=1
if twl < 0
  echo "bl_split: wl15 of copy a1 never reached VDD/2"
  let ok = 0
end
let t_all1_ns = -1
let col_all1 = -1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let hi = v(a1bl$c)
  let lo = v(a1blb$c)
  let qok = (v(xa1.xr15c{$c}_q)[0] gt 1.9*vh) & (v(xa1.xr15c{$c}_qb)[0] lt 0.1*vh)
  if qok < 0.5
    echo "bl_split: cell r15c$c of copy a1 did not start at its preload (the .ic missed its node)"
    let ok = 0
  end
  let split = hi - lo
  let tsp = -1
  meas tran tsp when split=0.1 rise=1
  if tsp < 0
    echo "bl_split: column $c of copy a1 never reached a 100 mV split"
    let ok = 0
  else
    let tc = (tsp - twl)*1e9
    if tc > t_all1_ns
      let t_all1_ns = tc
      let col_all1 = $c
    end
    meas tran vhi find hi when split=0.1 rise=1
    meas tran vhw find hi when v(a1wl15)=$&vh rise=1
    let dc = (vhw - vhi)*1e3
    if dc > hi_fall_mv
      let hi_fall_mv = dc
    end
  end
end
if t_all1_ns > t_split_ns
  let t_split_ns = t_all1_ns
end
if ok > 0.5
  print t_split_ns t_all0_ns t_all1_ns col_all0 col_all1 hi_fall_mv
else
  echo "bl_split: no figure"
end
.endc
.end
