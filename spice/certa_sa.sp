* certa_sa: latch-type sense amplifier of one column, with an output latch (architecture, section 4).
* While sae = 0 the PMOS isolation devices connect the latch nodes sp, sn to bl, blb (both near VDDP
* during precharge; the split develops while the WL is high). sae = 1 cuts the bitlines off and fires
* the foot: the lower side falls to 0. The output latch takes the result only while sae = 1 and keeps it
* through the precharge phase; it is cleared while ready = 0, so q = 0 until the first read after wake.
* q = 1 reads a cell whose node q is 1 (bl stays high, blb falls).
* The output latch node is q itself (q drives one unit inverter in the Q path): a set is one stage
* after the latch (a PMOS pair on sn from the enabled node x1), a reset two (dp = NOR(sp, saeb), then one
* NMOS), both enabled through one node x1 that saeb connects to VDDP. At slow, 0.9 V, an NMOS at
* L = 0.13u barely conducts near 0.55 V; the foot and the local sae complement take L = 0.2u (0.19u),
* whose threshold is lower (kit tables), so the latch fires earlier on sae's edge (the first cut's set
* through a saeb-gated stack at q and its reset through dp, an inverter, and an sae-gated stack took
* 0.66 ns at slow on the schematic; Design failures, certa_sa drawn).
* A write pulls bl or blb to 0 while sae = 0: x1 is cut off (saeb = 1), dp is held at 0 by saeb, so
* neither q path can move.
.subckt certa_sa bl blb sae ready q vddp vss
xib bl sae sp vddp sg13_lv_pmos w=0.3u l=0.13u         ; isolation: passes the split while sae = 0 (0.3u: the latch node settles in tens of ps); small, as it loads sae
xibb blb sae sn vddp sg13_lv_pmos w=0.3u l=0.13u       ; isolation, as its twin
xlp1 sp sn vddp vddp sg13_lv_pmos w=0.3u l=0.26u       ; latch pull-up: L 0.26u for matching (both latch nodes fall to ~0.6 V before they part, so this pair takes part)
xlp2 sn sp vddp vddp sg13_lv_pmos w=0.3u l=0.26u       ; latch pull-up, as its twin
xln1 sp sn tail vss sg13_lv_nmos w=1.2u l=0.26u        ; latch NMOS: W.L = 0.31 um2 for matching (3 sigma 43 mV, architecture section 10); wider was slower (more load on the nodes, and the winner sags further)
xln2 sn sp tail vss sg13_lv_nmos w=1.2u l=0.26u        ; latch NMOS, as its twin
xft tail sae vss vss sg13_lv_nmos w=1.5u l=0.2u        ; foot: L 0.2u conducts twice what 0.13u does at sae = 0.6 V at slow; 1.2u to 1.8u alike, 1.5u the least delay for its load on sae
xsbn saeb sae vss vss sg13_lv_nmos w=0.6u l=0.19u      ; local sae complement, falling edge: enables x1 as the latch fires (0.3u: 35 ps later at slow); L 0.19u, the most its drawn contact pitch allows
xsbp saeb sae vddp vddp sg13_lv_pmos w=0.3u l=0.13u    ; local sae complement, rising edge: in the precharge phase only
xs1 x1 saeb vddp vddp sg13_lv_pmos w=1.5u l=0.13u      ; enable of the set and the reset's first stage, one finger; shared, so the pair that fires gets both fingers
xd1 x1 saeb vddp vddp sg13_lv_pmos w=1.5u l=0.13u      ; enable, second finger (two separate enables of 1.5u: 25 ps slower)
xs2 q sn x1 vddp sg13_lv_pmos w=1.5u l=0.13u           ; set: sn fell; 1.5u balances q's rise against the load on sn
xd2 dp sp x1 vddp sg13_lv_pmos w=1.5u l=0.13u          ; reset, first stage: sp fell -> dp = 1; the same device as xs2, so sp and sn carry the same PMOS gate
xd3 dp sp vss vss sg13_lv_nmos w=0.3u l=0.13u          ; dp = NOR(sp, saeb): dp = 0 while sp is high
xd4 dp saeb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; dp = 0 while sae = 0 (a write, the precharge)
xdm3 dmn sn vss vss sg13_lv_nmos w=0.3u l=0.13u        ; dummy on sn: the NOR's NMOS gate that sp carries; drain dmn open
xdm4 dmn saeb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; dummy, as xd4, so dmn and dp see the same devices
xr1 q dp vss vss sg13_lv_nmos w=1.2u l=0.13u           ; reset: dp = 1 pulls q to 0; alone (the NOR carries the sae condition); 0.6u was 25 ps slower at slow
xk1 lb q vddp vss certa_inv wn=0.15u wp=0.15u l=0.26u  ; keeper, q side: long and narrow, overpowered by the set or the reset (gated by saeb it gained 10 ps, not its area)
xk2 q lb vddp vss certa_inv wn=0.15u wp=0.15u l=0.26u  ; keeper, lb side
xnr ready nrdy vddp vss certa_inv wn=0.15u wp=0.3u     ; local not-ready, one gate load
xcl q nrdy vss vss sg13_lv_nmos w=0.3u l=0.13u         ; clear while not ready: q = 0
.ends certa_sa
