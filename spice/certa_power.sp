* certa_power: retention power gating of the certa macro (architecture, section 3)
* Sizes from scripts/tables: typical 27 C; ss 0 C for on-resistance, ff 70 C for leakage.
.subckt certa_power vdd vret vdda vddp vmax pwr_on arr_on vss

*** periphery header (VDD domain): hg = not pwr_on; pwr_on = 0 holds hg at VDD, the header off at any VDD
xhgp hg pwr_on vdd vdd sg13_lv_pmos w=2u l=0.13u       ; drives the header gate (~200 fF) high in ~1.5 ns
xhgn hg pwr_on vss vss sg13_lv_nmos w=1u l=0.13u       ; pulls the header gate low: VDDP settles in ~1.6 ns on 1 pF
xhdr vddp hg vdd vdd sg13_lv_pmos w=56u l=0.2u ng=8    ; 56 um x 41.9 uA/um (slow): 0.5 mA peak drops ~50 mV; L 0.2: off 0.65 nA at 0.7 V (floating-rail rule); n-well VDD
*** VDDP clamps
xclp vddp hg vss vss sg13_lv_nmos w=1u l=0.13u         ; 1.3 kohm discharges ~1 pF of VDDP in ~ns; small, so the crowbar at the edge is brief
xcld vddp sb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; from VMAX outside ACTIVE: holds VDDP at 0 while VDD is dead (hg 0, xclp off)

*** array switches (n-wells on VMAX, gates at VMAX when off)
xmsw vdda gm vdd vmax sg13_lv_pmos w=14u l=0.3u ng=7   ; 6.9 kohm um / 14 um = 0.5 kohm at slow keeps the write dip under 30 mV; L 0.3: VDDA->VDD leak ~0.1 nA typical
xrsw vdda gr vret vmax sg13_lv_pmos w=2u l=0.3u        ; 5 kohm at |Vgs| 0.7 V settles 0.3 pF in ns; L 0.3 keeps its ACTIVE leak VDDA->VRET small

*** VMAX selector: the higher of VDD and VRET
xsp1 vmax vret vdd vmax sg13_lv_pmos w=1u l=0.5u       ; VDD->VMAX: on once VDD is a threshold over VRET; L 0.5: leak VMAX->VDD ~4 pA
xsp2 vmax vdd vret vmax sg13_lv_pmos w=2u l=0.5u       ; VRET->VMAX: carries leakage only; L 0.5 for little leak into VRET in ACTIVE
xcvm vret vmax vret vret sg13_lv_pmos w=4u l=3u        ; ~110 fF VMAX->VRET: smooths VMAX in a collapse; 0 V across in retention
*** VMAX assist, ACTIVE only: gate gr1 = 0 from the retention switch's opening to the end of its closing
xsp3 vmax gr1 vdd vmax sg13_lv_pmos w=2u l=0.5u        ; ~10 kohm: recharges VMAX after a switch edge (10-30 fC) in ~1 ns; L 0.5: leak VMAX->VDD ~9 pA

*** level shifter arr_on (VDD domain) -> s, sb (VMAX domain); s = 1 asks for ACTIVE
xiap ab arr_on vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; VDD-domain inverter, drives one shifter gate
xian ab arr_on vss vss sg13_lv_nmos w=0.15u l=0.13u    ; minimum
xln1 sb arr_on vss vss sg13_lv_nmos w=0.6u l=0.13u     ; 4x the width of the weak long PMOS it overrides
xln2 s ab vss vss sg13_lv_nmos w=0.6u l=0.13u          ; as xln1
xlp1 sb s vmax vmax sg13_lv_pmos w=0.15u l=0.5u        ; weak (L 0.5) so the NMOS wins at VDD 0.9 V
xlp2 s sb vmax vmax sg13_lv_pmos w=0.15u l=0.5u        ; as xlp1
xlnf s sb vss vss sg13_lv_nmos w=0.15u l=0.13u         ; holds s low whenever sb is high: forcing sb alone sets retention
xlpf sb vdd vmax vmax sg13_lv_pmos w=1u l=0.13u        ; VDD dead: pulls sb to VMAX (retention) whatever the last state

*** break-before-make drivers (VMAX domain): gm = nand(s, grd), gr = nand(sb, gmd)
xmp1 gm s vmax vmax sg13_lv_pmos w=1u l=0.13u          ; opens the main switch: charges ~25 fF of gate in ~0.2 ns
xmp2 gm grd vmax vmax sg13_lv_pmos w=1u l=0.13u        ; as xmp1
xmn1 gm s mx vss sg13_lv_nmos w=0.5u l=0.13u           ; closes the main switch; no speed needed (VDDA settles in ns)
xmn2 mx grd vss vss sg13_lv_nmos w=0.5u l=0.13u        ; series stack: halves the leak VMAX->VSS in retention
xrp1 gr sb vmax vmax sg13_lv_pmos w=0.3u l=0.2u        ; opens the retention switch (~6 fF gate); L 0.2: off in retention
xrp2 gr gmd vmax vmax sg13_lv_pmos w=0.3u l=0.2u       ; as xrp1
xrn1 gr sb rx vss sg13_lv_nmos w=0.5u l=0.13u          ; closes the retention switch
xrn2 rx gmd vss vss sg13_lv_nmos w=0.5u l=0.13u        ; series stack
*** delay gr -> grd (gr, grd low and gr1 high in retention)
xdap gr1 gr vmax vmax sg13_lv_pmos w=0.15u l=1u        ; weak long devices set the non-overlap
xdan gr1 gr dan vss sg13_lv_nmos w=0.15u l=0.13u       ; two short NMOS in series: weak, and a long NMOS leaks more in this kit
xdan2 dan gr vss vss sg13_lv_nmos w=0.15u l=0.13u      ; series half of xdan
xdac vmax gr1 vmax vmax sg13_lv_pmos w=1u l=1u         ; ~10 fF delay load to VMAX: 0 V across in retention
xdbp grd gr1 vmax vmax sg13_lv_pmos w=0.15u l=1u       ; weak second stage
xdbn grd gr1 vss vss sg13_lv_nmos w=0.15u l=1u         ; as xdbp
xdbc vss grd vss vss sg13_lv_nmos w=1u l=1u            ; ~10 fF delay load to VSS: 0 V across in retention
*** delay gm -> gmd (gm, gmd high and gm1 low in retention)
xdcp gm1 gm vmax vmax sg13_lv_pmos w=0.15u l=1u        ; weak long devices set the non-overlap
xdcn gm1 gm vss vss sg13_lv_nmos w=0.15u l=1u          ; as xdcp
xdcc vss gm1 vss vss sg13_lv_nmos w=1u l=1u            ; ~10 fF delay load to VSS: 0 V across in retention
xddp gmd gm1 vmax vmax sg13_lv_pmos w=0.15u l=1u       ; weak second stage
xddn gmd gm1 vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum; short L: off in retention, and a long NMOS leaks more in this kit
xddc vmax gmd vmax vmax sg13_lv_pmos w=1u l=1u         ; ~10 fF delay load to VMAX: 0 V across in retention
.ends certa_power
