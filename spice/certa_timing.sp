* certa_timing: accept, precharge / wordline / write / sense timing (architecture, sections 4 and 5).
* en   = cs.ready.!pd, the registers' enable; the accept flip-flop takes it on CLK's rising edge.
* act  = acc.clk: the access runs while CLK is high.
* pre_n = (act + act delayed).!pre_en: precharge off at the start of the access, back on only after the
*         delayed act has fallen, i.e. after the WL is low again (R10: the gap is measured at the WL).
* wle  = act.(pre_n delayed).ready: the WL rises only after the precharge is off.
* wen  = wle.we_r: write drivers pull one bitline of every column for the rest of the high phase.
* sae  = act.!we_r.(rbl below an inverter's threshold).ready: fired by the replica column.
* While ready = 0 the accept flip-flop is cleared and wle, wen, sae are held low by static gates.
.subckt certa_timing clk cs we pd ready pre_en rbl en pre_n wle wen sae vddp vss
* accept
xipd pd pdb vddp vss certa_inv                         ; pd complement, one gate load
xen1 cs ready pdb enb vddp vss certa_nand3            ; accept condition
xen2 enb en vddp vss certa_inv wn=0.6u wp=1.2u         ; 2x unit: en drives 21 register enables (~40 fF) within the half cycle
xnr ready nrdy vddp vss certa_inv                      ; clear of the accept and WE flip-flops while not ready
xacc en clk nrdy acc vddp vss certa_dffr               ; accept flip-flop on the raw CLK
xwe  we en clk we_r vddp vss certa_dffe                ; WE register, enabled like the address and data registers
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
xwl2 wleb wle vddp vss certa_inv wn=0.6u wp=1.2u       ; 2x unit: 5 NAND3 inputs of the decoder
* write enable
xwe1 wle we_r wenb vddp vss certa_nand2                ; write phase
xwe2 wenb wen vddp vss certa_inv wn=0.6u wp=1.2u       ; 2x unit: 32 write-driver gates (~25 fF)
* sense enable from the replica bitline
xrb rbl rbf vddp vss certa_inv wn=0.3u wp=0.3u         ; rbl detector: threshold below VDD/2 (weak PMOS), fires after rbl has fallen ~60%
xwr we_r rdb vddp vss certa_inv                        ; read = !we_r
xs1 act rbf rdb sa1 vddp vss certa_nand3               ; sense phase
xs2 sa1 sa2 vddp vss certa_inv                         ; unit
xs3 sa2 ready saeb vddp vss certa_nand2                ; ready holds sae low statically
xs4 saeb sae vddp vss certa_inv wn=2.4u wp=4.8u        ; 8x unit: 16 SA feet, isolation and stack gates and the wire (~60-70 fF), edge ~0.25 ns at slow
.ends certa_timing
