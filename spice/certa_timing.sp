* certa_timing: accept, precharge / wordline / write / sense timing (architecture, sections 4 and 5).
* en   = cs.ready.!pd, the accept condition; the accept flip-flop takes it on CLK's rising edge, and the clock
*        gate gives the address, data and WE registers gclk = CLK.en (en latched while CLK is low).
* act  = acc.clk: the access runs while CLK is high.
* pre_n = (act + act delayed).!pre_en: precharge off at the start of the access, back on only after the
*         delayed act has fallen, i.e. after the WL is low again (R10: the gap is measured at the WL).
* wle  = act.(pre_n delayed).ready.!sae: the WL rises only after the precharge is off, and falls once sae has
*        fired (architecture, section 10: the SA's isolation has cut the bitlines; a write never fires sae,
*        so it keeps its WL for the phase).
* rle  = act.pre_n.ready.!sae: the replica row's enable. It leads wle by the four delay stages, so rwl rises
*        about 0.6-0.8 ns before the data WLs and sae fires at a split of a few hundred mV, not at the first
*        cut's 0.63-1.28 V (design review, case D3); the lead is gate delays and so tracks the detector chain
*        it covers. rbl's precharge is off before rwl rises: rle waits for pre_n, then four stages to rwl.
* wen  = wle.we_r: write drivers pull one bitline of every column for the rest of the high phase.
* sae  = (rbl below the detector's threshold).act.!we_r.ready: fired by the replica column, three stages from rbl.
* While ready = 0 the accept flip-flop is cleared and wle, rle, wen, sae are held low by static gates.
.subckt certa_timing clk cs we pd ready pre_en rbl gclk pre_n wle rle wen sae vddp vss
* accept
xipd pd pdb vddp vss certa_inv                         ; pd complement, one gate load
xen1 cs ready pdb enb vddp vss certa_nand3            ; accept condition
xen2 enb en vddp vss certa_inv                         ; unit: the accept flip-flop and the clock gate's latch
xnr ready nrdy vddp vss certa_inv                      ; clear of the accept and WE flip-flops while not ready
xacc en clk nrdy acc vddp vss certa_dffr               ; accept flip-flop on the raw CLK
xcg clk en gclk vddp vss certa_cgate                   ; clock gate of the address, data and WE registers
xwe  we gclk we_r vddp vss certa_dffg                  ; WE register on gclk, like the address and data registers
* act = acc.clk
xa1 acc clk actb vddp vss certa_nand2                  ; access phase
xa2 actb act vddp vss certa_inv                        ; unit
* act delayed: eight long-channel inverters, about 0.7 ns at fast (1.32 V, 70 C); holds the precharge off until the WL has fallen
xd1 act d1 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u  ; long L: delay per stage, not drive
xd2 d1 d2 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage
xd3 d2 d3 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage
xd4 d3 d4 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage
xd5 d4 d5 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage
xd6 d5 d6 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage
xd7 d6 d7 vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u   ; delay stage: with six, the extracted array and the wire loads left 0.09 ns at slow (Design failures)
xd8 d7 actd vddp vss certa_inv wn=0.15u wp=0.3u l=0.5u ; delay stage
xp1 act actd prx vddp vss certa_nor2                   ; precharge wanted (idle)
xp2 prx pre_en pre_n0 vddp vss certa_nor2              ; pre_n = !(idle + pre_en)
xp3 pre_n0 pre_nb vddp vss certa_inv                   ; buffer
xp4 pre_nb pre_n vddp vss certa_inv wn=1.2u wp=2.4u    ; 4x unit: 49 precharge gates (~35 fF) in well under a ns
* pre_n delayed: four inverters before the WL may rise (precharge PMOS off first)
xw1 pre_n w1 vddp vss certa_inv wn=0.15u wp=0.3u l=0.3u  ; delay stage
xw2 w1 w2 vddp vss certa_inv wn=0.15u wp=0.3u l=0.3u     ; delay stage
xw3 w2 w3 vddp vss certa_inv wn=0.15u wp=0.3u l=0.3u     ; delay stage
xw4 w3 pred vddp vss certa_inv wn=0.15u wp=0.3u l=0.3u   ; delay stage
xwl1 act pred ready wleb vddp vss certa_nand3          ; wle gate, ready holds it low statically
xwl2 wleb sae wle vddp vss certa_nor2 wn=0.6u wp=2.4u  ; wle = !wleb.!sae, 2x unit (PMOS stack of two at 2.4u): 4 NAND3 inputs of the decoder
* replica row enable: two stages from pre_n, as wle is two from pred
xrl1 act pre_n ready rleb vddp vss certa_nand3         ; rle gate: the precharge is off (pre_n high) and the access runs
xrl2 rleb sae rle vddp vss certa_nor2 wn=0.3u wp=1.2u  ; rle = !rleb.!sae, unit: one NAND3 input (the replica row's copy of predecoder A)
* write enable
xwe1 wle we_r wenb vddp vss certa_nand2                ; write phase
xwe2 wenb wen vddp vss certa_inv wn=0.6u wp=1.2u       ; 2x unit: 32 write-driver gates (~25 fF)
* sense enable from the replica bitline: detector, NAND2, driver. The access gating (act, read, ready) settles
* in sa2 before rbl falls, so only three stages lie between rbl and sae (the first cut had five, 1.26 ns at slow)
xrb rbl rbf vddp vss certa_inv wn=0.3u wp=1.2u         ; rbl detector: PMOS 4x the NMOS puts its threshold above VDD/2, so it fires early in rbl's fall; loads rbl with 1.5 um of gate
xwr we_r rdb vddp vss certa_inv                        ; read = !we_r
xs1 act rdb ready sa1 vddp vss certa_nand3            ; sense allowed: access phase, a read, ready (ready holds sae low statically)
xs2 sa1 sa2 vddp vss certa_inv                         ; unit
xs3 sa2 rbf saeb vddp vss certa_nand2 wn=1.2u wp=1.2u  ; fires on rbf; 2x unit: drives the 7.2 um gate of xs4
xs4 saeb sae vddp vss certa_inv wn=2.4u wp=4.8u        ; 8x unit: 16 drawn SAs (8.8 fF each at slow, signoff/sa.toml), the decoder's 17 WL kill gates with their line (about 65 fF) and the 60 um wire, about 220 fF; 16x gained 0.09 ns of access at slow and cost 0.05 pJ a read at typical (model bench, before the drawn blocks)
.ends certa_timing
