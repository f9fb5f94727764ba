* certa_rowdec: static NAND-NOR row decoder with inverter wordline drivers (architecture, section 4).
* Two 2-to-4 NAND predecoders (wle enters predecoder A, so no WL rises without wle), a NOR2 a row,
* a two-inverter WL driver, and a replica row path rwl that copies one row's gates and load.
* Every WL and rwl has an NMOS clamp to VSS held on by not-ready from the VDD domain: while READY = 0
* (OFF, WAIT, PRE and while VDDP powers up) no WL can rise, whatever state the periphery comes up in.
* Load of a WL: 32 access gates and the wire, about 30 fF (certa_array); target rise 1.5 ns at slow.
* Each WL driver's last stage is a NOR2 with sae: the WL falls one stage after sae fires (architecture,
* section 10), not after the five stages back through wle and the predecoders. The replica row takes rle,
* the timing block's early copy of wle, so rwl leads the data WLs (spice/certa_timing.sp).

.subckt certa_wlrow pa_n pb_n nrdy sae wl vddp vss
xnor pa_n pb_n sel vddp vss certa_nor2                  ; row select, one gate load (the first driver)
xd1 sel wlb vddp vss certa_inv                          ; unit inverter drives the last stage (3.0 um of gate, wlb of the NOR2)
xd2 wlb sae wl vddp vss certa_nor2 wn=0.6u wp=2.4u      ; WL driver, wl = !wlb.!sae: the PMOS stack of two at 2.4u pulls up as a 1.2u inverter, which put the drawn decoder's WL at 90 % of VDDP in 1.5 ns at slow into a data WL (32 access gates and 19 fF of wire; wp=0.45u took 2.21 ns, rowdec_wl bench, extracted, slow); NMOS 0.6u each: from sae the WL is at 90 % of VDDP in 0.31 ns and at 10 % in 0.83 ns at slow (rowdec_wl's t_wl_kill_ns with the timing block's sae driver, a scratch copy)
xcl wl nrdy vss vss sg13_lv_nmos w=2.2u l=0.13u         ; WL clamp while not ready: 1.8x the driver PMOS's width, as in the first cut; against the driver fully on it holds the WL at 56 mV (typical) and 87 mV (fs, 1.32 V, 70 C), DC operating point of the two devices alone
.ends certa_wlrow

.subckt certa_rowdec a0 a1 a2 a3 wle rle sae ready wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd vss
xrdy ready nrdy vdd vss certa_inv wn=0.6u wp=1.2u       ; not-ready on the VDD domain: up before VDDP; 2x unit for 17 clamp gates (37 um of gate); READY changes only between accesses
xi0 a0 ab0 vddp vss certa_inv                           ; address complement, 2 predecoder loads
xi1 a1 ab1 vddp vss certa_inv                           ; address complement
xi2 a2 ab2 vddp vss certa_inv                           ; address complement
xi3 a3 ab3 vddp vss certa_inv                           ; address complement
xpa0 wle ab1 ab0 pa0_n vddp vss certa_nand3 wn=1.8u      ; predecoder A0: its drawn line (about 20 fF) and 4 NOR inputs (6 um of gate); wn=0.9u left row 12 at 1.62 ns (rowdec_wl bench, slow)
xpa1 wle ab1 a0 pa1_n vddp vss certa_nand3 wn=1.8u      ; predecoder A1: its drawn line (about 20 fF) and 4 NOR inputs (6 um of gate); wn=0.9u left row 12 at 1.62 ns (rowdec_wl bench, slow)
xpa2 wle a1 ab0 pa2_n vddp vss certa_nand3 wn=1.8u      ; predecoder A2: its drawn line (about 20 fF) and 4 NOR inputs (6 um of gate); wn=0.9u left row 12 at 1.62 ns (rowdec_wl bench, slow)
xpa3 wle a1 a0 pa3_n vddp vss certa_nand3 wn=1.8u      ; predecoder A3: its drawn line (about 20 fF) and 4 NOR inputs (6 um of gate); wn=0.9u left row 12 at 1.62 ns (rowdec_wl bench, slow)
xpb0 ab3 ab2 pb0_n vddp vss certa_nand2                  ; predecoder B0: drives 4 NOR inputs
xpb1 ab3 a2 pb1_n vddp vss certa_nand2                  ; predecoder B1: drives 4 NOR inputs
xpb2 a3 ab2 pb2_n vddp vss certa_nand2                  ; predecoder B2: drives 4 NOR inputs
xpb3 a3 a2 pb3_n vddp vss certa_nand2                  ; predecoder B3: drives 4 NOR inputs
* The predecoder lines pa0_n..pb3_n are drawn (scripts/draw_rowdec.py: Metal2 lines up the decoder, about
* 50 um each with their jogs), so their wire loads, 9.8 fF each, left this file with the drawing
* (architecture, section 11: a drawn leaf loses its wire-load capacitors); extraction gives them.
xrow0 pa0_n pb0_n nrdy sae wl0 vddp vss certa_wlrow   ; row 0: A1A0=00 A3A2=00
xrow1 pa1_n pb0_n nrdy sae wl1 vddp vss certa_wlrow   ; row 1: A1A0=01 A3A2=00
xrow2 pa2_n pb0_n nrdy sae wl2 vddp vss certa_wlrow   ; row 2: A1A0=10 A3A2=00
xrow3 pa3_n pb0_n nrdy sae wl3 vddp vss certa_wlrow   ; row 3: A1A0=11 A3A2=00
xrow4 pa0_n pb1_n nrdy sae wl4 vddp vss certa_wlrow   ; row 4: A1A0=00 A3A2=01
xrow5 pa1_n pb1_n nrdy sae wl5 vddp vss certa_wlrow   ; row 5: A1A0=01 A3A2=01
xrow6 pa2_n pb1_n nrdy sae wl6 vddp vss certa_wlrow   ; row 6: A1A0=10 A3A2=01
xrow7 pa3_n pb1_n nrdy sae wl7 vddp vss certa_wlrow   ; row 7: A1A0=11 A3A2=01
xrow8 pa0_n pb2_n nrdy sae wl8 vddp vss certa_wlrow   ; row 8: A1A0=00 A3A2=10
xrow9 pa1_n pb2_n nrdy sae wl9 vddp vss certa_wlrow   ; row 9: A1A0=01 A3A2=10
xrow10 pa2_n pb2_n nrdy sae wl10 vddp vss certa_wlrow   ; row 10: A1A0=10 A3A2=10
xrow11 pa3_n pb2_n nrdy sae wl11 vddp vss certa_wlrow   ; row 11: A1A0=11 A3A2=10
xrow12 pa0_n pb3_n nrdy sae wl12 vddp vss certa_wlrow   ; row 12: A1A0=00 A3A2=11
xrow13 pa1_n pb3_n nrdy sae wl13 vddp vss certa_wlrow   ; row 13: A1A0=01 A3A2=11
xrow14 pa2_n pb3_n nrdy sae wl14 vddp vss certa_wlrow   ; row 14: A1A0=10 A3A2=11
xrow15 pa3_n pb3_n nrdy sae wl15 vddp vss certa_wlrow   ; row 15: A1A0=11 A3A2=11
* replica row path: the same NAND3, NOR2 and driver as a row, inputs tied active, on rle; certa_array loads rwl as a WL
xpar rle vddp vddp par_n vddp vss certa_nand3 wn=1.8u   ; copy of predecoder A, always selected, on the early enable
xrrow par_n vss nrdy sae rwl vddp vss certa_wlrow       ; copy of a row (pb side tied selected); sae ends rwl as it ends the WL
xpad0 par_n vddp pdum0 vddp vss certa_nor2              ; dummy NOR input: par_n sees 4 NOR inputs like pa_n (output held 0)
xpad1 par_n vddp pdum1 vddp vss certa_nor2              ; dummy NOR input
xpad2 par_n vddp pdum2 vddp vss certa_nor2              ; dummy NOR input
.ends certa_rowdec
