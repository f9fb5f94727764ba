* certa_io: address and data registers, Q drivers with their clamp (architecture, sections 2 and 4).
* Registers run on gclk, the timing block's gated CLK, which has an edge only in an accepted cycle (the accept
* condition en latched while CLK is low; architecture, section 10: an idle cycle no longer clocks 20 registers).
* The tag moves A, D on CLK's falling edge, so each has half a cycle of setup and hold at the rising edge
* (design review R2); gclk's edge lags CLK's by the gate's two stages, inside that half cycle.
* Q drivers: two inverters on VDDP into 10 fF each (1 ns at slow); while pwr_on = 0 an NMOS from the
* VDD side clamps each Q low, so Q never floats while the periphery is off.
.subckt certa_io gclk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ar0 ar1 ar2 ar3 dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 dr8 dr9 dr10 dr11 dr12 dr13 dr14 dr15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pwr_on vddp vdd vss
xra0 a0 gclk ar0 vddp vss certa_dffg             ; address register 0
xra1 a1 gclk ar1 vddp vss certa_dffg             ; address register 1
xra2 a2 gclk ar2 vddp vss certa_dffg             ; address register 2
xra3 a3 gclk ar3 vddp vss certa_dffg             ; address register 3
xrd0 d0 gclk dr0 vddp vss certa_dffg             ; data register 0
xrd1 d1 gclk dr1 vddp vss certa_dffg             ; data register 1
xrd2 d2 gclk dr2 vddp vss certa_dffg             ; data register 2
xrd3 d3 gclk dr3 vddp vss certa_dffg             ; data register 3
xrd4 d4 gclk dr4 vddp vss certa_dffg             ; data register 4
xrd5 d5 gclk dr5 vddp vss certa_dffg             ; data register 5
xrd6 d6 gclk dr6 vddp vss certa_dffg             ; data register 6
xrd7 d7 gclk dr7 vddp vss certa_dffg             ; data register 7
xrd8 d8 gclk dr8 vddp vss certa_dffg             ; data register 8
xrd9 d9 gclk dr9 vddp vss certa_dffg             ; data register 9
xrd10 d10 gclk dr10 vddp vss certa_dffg             ; data register 10
xrd11 d11 gclk dr11 vddp vss certa_dffg             ; data register 11
xrd12 d12 gclk dr12 vddp vss certa_dffg             ; data register 12
xrd13 d13 gclk dr13 vddp vss certa_dffg             ; data register 13
xrd14 d14 gclk dr14 vddp vss certa_dffg             ; data register 14
xrd15 d15 gclk dr15 vddp vss certa_dffg             ; data register 15
xpn pwr_on pwr_off vdd vss certa_inv wn=0.3u wp=0.6u     ; clamp control on the VDD side: valid before and without VDDP
xq0a s0 qb0 vddp vss certa_inv                       ; Q pre-driver, unit
xq0b qb0 q0 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq0c q0 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq1a s1 qb1 vddp vss certa_inv                       ; Q pre-driver, unit
xq1b qb1 q1 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq1c q1 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq2a s2 qb2 vddp vss certa_inv                       ; Q pre-driver, unit
xq2b qb2 q2 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq2c q2 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq3a s3 qb3 vddp vss certa_inv                       ; Q pre-driver, unit
xq3b qb3 q3 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq3c q3 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq4a s4 qb4 vddp vss certa_inv                       ; Q pre-driver, unit
xq4b qb4 q4 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq4c q4 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq5a s5 qb5 vddp vss certa_inv                       ; Q pre-driver, unit
xq5b qb5 q5 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq5c q5 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq6a s6 qb6 vddp vss certa_inv                       ; Q pre-driver, unit
xq6b qb6 q6 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq6c q6 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq7a s7 qb7 vddp vss certa_inv                       ; Q pre-driver, unit
xq7b qb7 q7 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq7c q7 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq8a s8 qb8 vddp vss certa_inv                       ; Q pre-driver, unit
xq8b qb8 q8 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq8c q8 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq9a s9 qb9 vddp vss certa_inv                       ; Q pre-driver, unit
xq9b qb9 q9 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq9c q9 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq10a s10 qb10 vddp vss certa_inv                       ; Q pre-driver, unit
xq10b qb10 q10 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq10c q10 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq11a s11 qb11 vddp vss certa_inv                       ; Q pre-driver, unit
xq11b qb11 q11 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq11c q11 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq12a s12 qb12 vddp vss certa_inv                       ; Q pre-driver, unit
xq12b qb12 q12 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq12c q12 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq13a s13 qb13 vddp vss certa_inv                       ; Q pre-driver, unit
xq13b qb13 q13 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq13c q13 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq14a s14 qb14 vddp vss certa_inv                       ; Q pre-driver, unit
xq14b qb14 q14 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq14c q14 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
xq15a s15 qb15 vddp vss certa_inv                       ; Q pre-driver, unit
xq15b qb15 q15 vddp vss certa_inv wn=0.6u wp=1.2u        ; Q driver, 2x unit: 10 fF within 1 ns at slow
xq15c q15 pwr_off vss vss sg13_lv_nmos w=0.3u l=0.13u     ; Q clamp while pwr_on = 0; unit, only holds a dead driver's node
.ends certa_io
