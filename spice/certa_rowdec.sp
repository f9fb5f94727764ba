* certa_rowdec: static NAND-NOR row decoder with inverter wordline drivers (architecture, section 4).
* Two 2-to-4 NAND predecoders (wle enters predecoder A, so no WL rises without wle), a NOR2 a row,
* a two-inverter WL driver, and a replica row path rwl that copies one row's gates and load.
* Every WL and rwl has an NMOS clamp to VSS held on by not-ready from the VDD domain: while READY = 0
* (OFF, WAIT, PRE and while VDDP powers up) no WL can rise, whatever state the periphery comes up in.
* Load of a WL: 32 access gates and the wire, about 11 fF (certa_array); target rise 1.5 ns at slow.
* Each WL driver's last stage is a NOR2 with sae: the WL falls one stage after sae fires (architecture,
* section 10), not after the five stages back through wle and the predecoders. The replica row takes rle,
* the timing block's early copy of wle, so rwl leads the data WLs (spice/certa_timing.sp).

.subckt certa_wlrow pa_n pb_n nrdy sae wl vddp vss
xnor pa_n pb_n sel vddp vss certa_nor2                  ; row select, one gate load (the first driver)
xd1 sel wlb vddp vss certa_inv                          ; unit inverter drives the last stage
xd2 wlb sae wl vddp vss certa_nor2 wn=0.6u wp=0.9u      ; WL driver, wl = !wlb.!sae: the PMOS stack of two at 0.9u pulls up as the first cut's 0.45u inverter (so the clamp still wins at power-up); NMOS 0.6u pulls the WL down within about 0.3 ns of sae at slow
xcl wl nrdy vss vss sg13_lv_nmos w=0.8u l=0.13u         ; WL clamp while not ready: 1.8x the driver PMOS's width and ~3.5x its current, WL stays under ~0.15 V at power-up
.ends certa_wlrow

.subckt certa_rowdec a0 a1 a2 a3 wle rle sae ready wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddp vdd vss
xrdy ready nrdy vdd vss certa_inv wn=0.6u wp=1.2u       ; not-ready on the VDD domain: up before VDDP; 2x unit for 17 clamp gates (~20 fF)
xi0 a0 ab0 vddp vss certa_inv                           ; address complement, 2 predecoder loads
xi1 a1 ab1 vddp vss certa_inv                           ; address complement
xi2 a2 ab2 vddp vss certa_inv                           ; address complement
xi3 a3 ab3 vddp vss certa_inv                           ; address complement
xpa0 wle ab1 ab0 pa0_n vddp vss certa_nand3               ; predecoder A0: drives 4 NOR inputs
xpa1 wle ab1 a0 pa1_n vddp vss certa_nand3               ; predecoder A1: drives 4 NOR inputs
xpa2 wle a1 ab0 pa2_n vddp vss certa_nand3               ; predecoder A2: drives 4 NOR inputs
xpa3 wle a1 a0 pa3_n vddp vss certa_nand3               ; predecoder A3: drives 4 NOR inputs
xpb0 ab3 ab2 pb0_n vddp vss certa_nand2                  ; predecoder B0: drives 4 NOR inputs
xpb1 ab3 a2 pb1_n vddp vss certa_nand2                  ; predecoder B1: drives 4 NOR inputs
xpb2 a3 ab2 pb2_n vddp vss certa_nand2                  ; predecoder B2: drives 4 NOR inputs
xpb3 a3 a2 pb3_n vddp vss certa_nand2                  ; predecoder B3: drives 4 NOR inputs
* predecoder lines along the decoder: 16 rows of 2.54 um, 41 um each, at 0.24 fF/um (spice/certa.sp, wire loads)
cpa0 pa0_n vss 9.8f                                     ; predecoder line A0, 41 um
cpa1 pa1_n vss 9.8f                                     ; predecoder line A1, 41 um
cpa2 pa2_n vss 9.8f                                     ; predecoder line A2, 41 um
cpa3 pa3_n vss 9.8f                                     ; predecoder line A3, 41 um
cpb0 pb0_n vss 9.8f                                     ; predecoder line B0, 41 um
cpb1 pb1_n vss 9.8f                                     ; predecoder line B1, 41 um
cpb2 pb2_n vss 9.8f                                     ; predecoder line B2, 41 um
cpb3 pb3_n vss 9.8f                                     ; predecoder line B3, 41 um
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
xpar rle vddp vddp par_n vddp vss certa_nand3           ; copy of predecoder A, always selected, on the early enable
xrrow par_n vss nrdy sae rwl vddp vss certa_wlrow       ; copy of a row (pb side tied selected); sae ends rwl as it ends the WL
xpad0 par_n vddp pdum0 vddp vss certa_nor2              ; dummy NOR input: par_n sees 4 NOR inputs like pa_n (output held 0)
xpad1 par_n vddp pdum1 vddp vss certa_nor2              ; dummy NOR input
xpad2 par_n vddp pdum2 vddp vss certa_nor2              ; dummy NOR input
.ends certa_rowdec
