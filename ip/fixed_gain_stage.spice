* tulvga fixed-gain TC-TI stage, K = 1
.subckt fixed_gain_stage inp inn outp outn cmsense cmctrl vbn ib vdd vss

* bias
* Every device on vbn has a source resistor of about 60 mV, so the diode,
* tails and fixed sinks match and their noise current is cut by a third.
xmc ib ib nb vss sg13_lv_nmos w=2u l=2u ng=1             ; cascode gate one Vgs above nb
xmb nb vbn bs vss sg13_lv_nmos w=8u l=2u ng=1            ; narrow, so the sinks' lower devices keep 0.3 V
xrb bs vss vss rppd w=0.5u l=12u                         ; 6.2k, 62 mV at 10 uA
xrf nb vbn vss rppd w=0.5u l=100u                        ; 53k with the tail gates, a 2 MHz pole on the diode's noise

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=240u l=0.5u ng=24      ; gm 6.8 mS at 350 uA, gm R_S = 3.0
xm1n dn inn sn vss sg13_lv_nmos w=240u l=0.5u ng=24

* split tails
xmtp sp vbn tsp vss sg13_lv_nmos w=288u l=2u ng=36       ; 36 x the diode, long L so the tail barely loads R_S
xrtp tsp vss vss rppd w=4u l=2.5u                        ; 1/36 of the diode's resistor
xmtn sn vbn tsn vss sg13_lv_nmos w=288u l=2u ng=36
xrtn tsn vss vss rppd w=4u l=2.5u

* degeneration
xrs sp sn vss rppd w=4u l=13.5u                          ; 2 R_S = 890 ohm

* PMOS mirrors with source degeneration
xrdp vdd ap vss rppd w=4.8u l=2u                         ; 43 mV, all that 1.08 V leaves above the pair drain
xm2p dp dp ap vdd sg13_lv_pmos w=168u l=0.3u ng=14       ; wide for a low Vsg, short L for the output pole
xrop vdd bp vss rppd w=4.8u l=2u
xm3p outp dp bp vdd sg13_lv_pmos w=168u l=0.3u ng=14
xrdn vdd an vss rppd w=4.8u l=2u
xm2n dn dn an vdd sg13_lv_pmos w=168u l=0.3u ng=14
xron vdd bn vss rppd w=4.8u l=2u
xm3n outn dn bn vdd sg13_lv_pmos w=168u l=0.3u ng=14

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=35u                        ; R_L 9.3k, 6.3k with R_sense and the mirror r_o
xrln outn vss vss rppd w=1u l=35u
xrsp outp cmsense vss rppd w=0.5u l=175u                 ; 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=175u

* fixed sinks, cascoded
xmfp fp vbn fsp vss sg13_lv_nmos w=160u l=2u ng=20       ; 200 uA
xrfp fsp vss vss rppd w=2u l=2.2u
xmkp outp ib fp vss sg13_lv_nmos w=32u l=0.4u ng=4       ; small drain on the output node
xmfn fn vbn fsn vss sg13_lv_nmos w=160u l=2u ng=20
xrfn fsn vss vss rppd w=2u l=2.2u
xmkn outn ib fn vss sg13_lv_nmos w=32u l=0.4u ng=4

* controlled sinks
xmcp outp cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1     ; about 75 uA, 21% of the branch at tt
xmcn outn cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1

* wire loads
c_wop outp vss 10f
c_won outn vss 10f
c_wdp dp vss 8f
c_wdn dn vss 8f
c_wcm cmsense vss 5f
.ends
