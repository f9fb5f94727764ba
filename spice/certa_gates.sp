* certa_gates: the static gates the periphery is built from (sg13_lv, one supply pair a gate).
* Sizes are set per instance through the subcircuit parameters; the defaults are the unit sizes:
* NMOS 0.3u, PMOS 0.6u (the kit's PMOS drives about half the NMOS current per um at 0.9 V,
* scripts/tables), L 0.13u. A stack of two doubles its width so a gate drives like the unit inverter.

.subckt certa_inv a y vdd vss wn=0.3u wp=0.6u l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}          ; unit pull-up, about equal rise and fall
xn y a vss vss sg13_lv_nmos w={wn} l={l}          ; unit pull-down
.ends certa_inv

.subckt certa_nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; parallel pull-up, unit width
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; parallel pull-up, unit width
xna y a m vss sg13_lv_nmos w={wn} l=0.13u         ; stack of two: twice the unit NMOS
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u       ; stack of two: twice the unit NMOS
.ends certa_nand2

.subckt certa_nand3 a b c y vdd vss wn=0.9u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; parallel pull-up, unit width
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; parallel pull-up, unit width
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; parallel pull-up, unit width
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u        ; stack of three: three times the unit NMOS
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u       ; stack of three
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u      ; stack of three
.ends certa_nand3

.subckt certa_nor2 a b y vdd vss wn=0.3u wp=1.2u
xpa m a vdd vdd sg13_lv_pmos w={wp} l=0.13u       ; stack of two: twice the unit PMOS
xpb y b m vdd sg13_lv_pmos w={wp} l=0.13u         ; stack of two: twice the unit PMOS
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u       ; parallel pull-down, unit width
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u       ; parallel pull-down, unit width
.ends certa_nor2

* Transmission gate: passes a to y while en = 1 (enb its complement).
.subckt certa_tg a y en enb vdd vss
xn a en y vss sg13_lv_nmos w=0.3u l=0.13u         ; unit: drives one gate load inside a flip-flop
xp a enb y vdd sg13_lv_pmos w=0.3u l=0.13u        ; equal width: passes both levels within 2x
.ends certa_tg

* Positive-edge D flip-flop with an active-high asynchronous clear r (q = 0 while r = 1).
* Static master-slave: transmission gates, NOR2 in both loops so r wins at any clock phase.
.subckt certa_dffr d clk r q vdd vss
xc1 clk ckb vdd vss certa_inv                     ; local clock complement
xc2 ckb ck vdd vss certa_inv                      ; local true clock, shaped edges
xt1 d m ckb ck vdd vss certa_tg                   ; master open while clk = 0
xm1 m r mb vdd vss certa_nor2                     ; master node, cleared by r (mb = 0)
xm2 mb mf vdd vss certa_inv wn=0.15u wp=0.15u     ; weak master keeper
xt2 mf m ck ckb vdd vss certa_tg                  ; master loop closed while clk = 1
xt3 mb s ck ckb vdd vss certa_tg                  ; slave open while clk = 1
xs1 s r q vdd vss certa_nor2                      ; output, cleared by r
xs2 q sf vdd vss certa_inv wn=0.15u wp=0.15u      ; weak slave keeper
xt4 sf s ckb ck vdd vss certa_tg                  ; slave loop closed while clk = 0
.ends certa_dffr

* Positive-edge D flip-flop with enable: takes d on the edge while en = 1, else keeps q.
* d and en drive gates only (a pin may sit at VDD while this flip-flop's supply is off).
.subckt certa_dffe d en clk q vdd vss
xdi d di vdd vss certa_inv wn=0.15u wp=0.3u       ; input buffer: the pin sees a gate, not a diffusion
xe1 en enb vdd vss certa_inv wn=0.15u wp=0.3u     ; enable complement, two TG gates
xme di x en enb vdd vss certa_tg                  ; mux: new data (inverted) while enabled
xmh qb x enb en vdd vss certa_tg                  ; mux: recirculate the kept value while not
xc1 clk ckb vdd vss certa_inv                     ; local clock complement
xc2 ckb ck vdd vss certa_inv                      ; local true clock
xt1 x m ckb ck vdd vss certa_tg                   ; master open while clk = 0
xm1 m mb vdd vss certa_inv                        ; master node
xm2 mb mf vdd vss certa_inv wn=0.15u wp=0.15u     ; weak master keeper
xt2 mf m ck ckb vdd vss certa_tg                  ; master loop closed while clk = 1
xt3 mb s ck ckb vdd vss certa_tg                  ; slave open while clk = 1
xs1 s qb vdd vss certa_inv                        ; slave node
xs2 qb q vdd vss certa_inv                        ; output and slave keeper source, unit drive
xt4 q s ckb ck vdd vss certa_tg                   ; slave loop closed while clk = 0
.ends certa_dffe

* Positive-edge D flip-flop without enable, for a gated clock (the address, data and WE registers: the timing
* block's clock gate gives them an edge only in an accepted cycle, architecture, section 10). Node names as
* certa_dffe's (m, mb, s, qb), so a bench's .ic and forcing name the same nodes.
* d drives a gate only (a pin may sit at VDD while this flip-flop's supply is off).
.subckt certa_dffg d clk q vdd vss
xdi d di vdd vss certa_inv wn=0.15u wp=0.3u       ; input buffer: the pin sees a gate, not a diffusion
xc1 clk ckb vdd vss certa_inv                     ; local clock complement
xc2 ckb ck vdd vss certa_inv                      ; local true clock
xt1 di m ckb ck vdd vss certa_tg                  ; master open while clk = 0
xm1 m mb vdd vss certa_inv                        ; master node
xm2 mb mf vdd vss certa_inv wn=0.15u wp=0.15u     ; weak master keeper
xt2 mf m ck ckb vdd vss certa_tg                  ; master loop closed while clk = 1
xt3 mb s ck ckb vdd vss certa_tg                  ; slave open while clk = 1
xs1 s qb vdd vss certa_inv                        ; slave node
xs2 qb q vdd vss certa_inv                        ; output and slave keeper source, unit drive
xt4 q s ckb ck vdd vss certa_tg                   ; slave loop closed while clk = 0
.ends certa_dffg

* Clock gate, latch-based: a latch open while clk = 0 takes en, and gclk = clk.en held through the high phase,
* so gclk has no glitch whatever en does while clk is high.
.subckt certa_cgate clk en gclk vdd vss
xc1 clk ckb vdd vss certa_inv                     ; latch clock complement
xt1 en l ckb clk vdd vss certa_tg                 ; latch open while clk = 0
xl1 l lb vdd vss certa_inv                        ; latch node
xl2 lb lf vdd vss certa_inv wn=0.15u wp=0.15u     ; weak keeper
xt2 lf l clk ckb vdd vss certa_tg                 ; latch loop closed while clk = 1
xg1 clk l gb vdd vss certa_nand2                  ; gclk = clk.l
xg2 gb gclk vdd vss certa_inv wn=1.2u wp=2.4u     ; 4x unit: 21 register clock inputs (about 20 fF) and the 60 um line (14.4 fF)
.ends certa_cgate
