* tulvga fixed-gain TC-TI stage, K = 1
.subckt fixed_gain_stage inp inn outp outn cmsense cmref cmctrl cmbias ib vdd vss

* bias diode
* Every device on vbn has a source resistor of about 60 mV, so the diode,
* tails and fixed sinks match and their noise current is cut by a third.
xmb ib vbn bs vss sg13_lv_nmos w=8u l=2u ng=1            ; pin at Vgs + 62 mV, leaving the chip's source its room
xrb bs vss vss rppd w=0.5u l=12u                         ; 6.2k, 62 mV at 10 uA
xrf ib vbn vss rppd w=0.5u l=100u                        ; 53k with 12 pF of gates, a 0.25 MHz pole on the diode's noise

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=240u l=0.5u ng=24      ; gm 6.8 mS at 350 uA, gm R_S = 2.8
xm1n dn inn sn vss sg13_lv_nmos w=240u l=0.5u ng=24

* split tails
xmtp sp vbn tsp vss sg13_lv_nmos w=288u l=2u ng=36       ; 36 x the diode, long L so the tail barely loads R_S
xrtp tsp vss vss rppd w=4u l=2.5u                        ; 1/36 of the diode's resistor
xmtn sn vbn tsn vss sg13_lv_nmos w=288u l=2u ng=36
xrtn tsn vss vss rppd w=4u l=2.5u

* degeneration
* The capacitor puts a zero near the VGA's output pole, which sets the
* chain's bandwidth. Both go as rppd times a capacitance, so they track.
xrs sp sn vss rppd w=4u l=12.5u                          ; 2 R_S = 830 ohm
xcs sp sn cap_cmim w=52u l=52u                           ; 2.9 pF

* PMOS mirrors with source degeneration
xrdp vdd ap vss rppd w=4.8u l=2u                         ; 43 mV
xm2p dp dp ap vdd sg13_lv_pmos w=168u l=0.3u ng=14       ; wide for a low Vsg, short L for the output pole
xrop vdd bp vss rppd w=4.8u l=2u
xm3p outp dp bp vdd sg13_lv_pmos w=168u l=0.3u ng=14
xrdn vdd an vss rppd w=4.8u l=2u
xm2n dn dn an vdd sg13_lv_pmos w=168u l=0.3u ng=14
xron vdd bn vss rppd w=4.8u l=2u
xm3n outn dn bn vdd sg13_lv_pmos w=168u l=0.3u ng=14

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=41u                        ; R_L 10.7k
xrln outn vss vss rppd w=1u l=41u
xrsp outp cmsense vss rppd w=0.5u l=205u                 ; 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=205u

* fixed sinks, cascoded
xmfp fp vbn fsp vss sg13_lv_nmos w=160u l=2u ng=20       ; 200 uA
xrfp fsp vss vss rppd w=2u l=2.2u
xmkp outp kg fp vss sg13_lv_nmos w=32u l=0.4u ng=4       ; small drain on the output node
xmfn fn vbn fsn vss sg13_lv_nmos w=160u l=2u ng=20
xrfn fsn vss vss rppd w=2u l=2.2u
xmkn outn kg fn vss sg13_lv_nmos w=32u l=0.4u ng=4

* controlled sinks
* cmctrl drives a PMOS into the sinks' diode, because the CMFB amplifier's
* output sits near vdd - Vsg while the output common mode follows vdd.
xrct vdd ct vss rppd w=0.5u l=9.5u                        ; 5k, sets the loop gain
xmct cd cmctrl ct vdd sg13_lv_pmos w=16u l=1u ng=1
xmcd cd cd vss vss sg13_lv_nmos w=2u l=2u ng=1
xmcp outp cd vss vss sg13_lv_nmos w=16u l=2u ng=4        ; 8 x the diode, 65 to 105 uA
xmcn outn cd vss vss sg13_lv_nmos w=16u l=2u ng=4

* common-mode reference
* A 1/35 replica of the mirror diode whose drain sits 120 mV above its gate.
* The outputs then follow vdd and the diode's Vsg, so the mirror's V_SD stays
* put over supply. The level also leaves the VGA's tails their room at
* ss_cold.
xrrr vdd ar vss rppd w=0.5u l=8u                         ; 35 x xrdp
xmr cmref gr ar vdd sg13_lv_pmos w=4.8u l=0.3u ng=1
xrgr cmref gr vss rppd w=0.5u l=22.8u                    ; 12k
xms gr vbn rs vss sg13_lv_nmos w=8u l=2u ng=1            ; 10 uA
xrs2 rs vss vss rppd w=0.5u l=12u

* cascode gate for the fixed sinks
xrrq vdd aq vss rppd w=0.5u l=8u
xmq kg gr aq vdd sg13_lv_pmos w=4.8u l=0.3u ng=1         ; 10 uA from the replica
xrk kg kd vss rppd w=0.5u l=38u                          ; 20k, 0.2 V for the lower sinks' drain
xmkd kd kd ks vss sg13_lv_nmos w=8u l=2u ng=1
xrkd ks vss vss rppd w=0.5u l=12u

* bias current for the CMFB amplifier
xrrc vdd ac vss rppd w=0.5u l=8u
xmcb cmbias gr ac vdd sg13_lv_pmos w=4.8u l=0.3u ng=1    ; 10 uA at tt, 10 to 14 uA over the corners

.ends
