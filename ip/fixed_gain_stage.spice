* tulvga fixed-gain TC-TI stage, K = 1
.subckt fixed_gain_stage inp inn outp outn cmsense cmctrl vbn ib vdd vss

* bias
xmc ib ib nb vss sg13_lv_nmos w=2u l=2u ng=1             ; cascode gate one Vgs above nb
xmb nb vbn vss vss sg13_lv_nmos w=8u l=2u ng=1           ; narrow, so the sinks' lower devices keep 0.3 V
xrf nb vbn vss rppd w=0.5u l=100u                        ; 53k with the tail gates, a 2 MHz pole on the diode's noise

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=200u l=0.5u ng=20      ; gm 5.8 mS at 300 uA, gm R_S = 3.1
xm1n dn inn sn vss sg13_lv_nmos w=200u l=0.5u ng=20

* split tails
xmtp sp vbn vss vss sg13_lv_nmos w=240u l=2u ng=30       ; 30 x the diode, long L so the tail barely loads R_S
xmtn sn vbn vss vss sg13_lv_nmos w=240u l=2u ng=30

* degeneration
xrs sp sn vss rppd w=4u l=16u                            ; 2 R_S = 1.06k

* PMOS mirrors with source degeneration
xrdp vdd ap vss rppd w=4u l=2u                           ; 0.06 V at 300 uA, all that ss_cold leaves above the pair drain
xm2p dp dp ap vdd sg13_lv_pmos w=140u l=0.3u ng=14       ; wide for a low Vsg, short L for the output pole
xrop vdd bp vss rppd w=4u l=2u
xm3p outp dp bp vdd sg13_lv_pmos w=140u l=0.3u ng=14
xrdn vdd an vss rppd w=4u l=2u
xm2n dn dn an vdd sg13_lv_pmos w=140u l=0.3u ng=14
xron vdd bn vss rppd w=4u l=2u
xm3n outn dn bn vdd sg13_lv_pmos w=140u l=0.3u ng=14

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=43u                        ; R_L 11.4k, 7.6k with R_sense and the mirror r_o
xrln outn vss vss rppd w=1u l=43u
xrsp outp cmsense vss rppd w=0.5u l=215u                 ; 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=215u

* fixed sinks, cascoded
xmfp fp vbn vss vss sg13_lv_nmos w=120u l=2u ng=15       ; 150 uA
xmkp outp ib fp vss sg13_lv_nmos w=24u l=0.4u ng=3       ; small drain on the output node
xmfn fn vbn vss vss sg13_lv_nmos w=120u l=2u ng=15
xmkn outn ib fn vss sg13_lv_nmos w=24u l=0.4u ng=3

* controlled sinks
xmcp outp cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1     ; about 75 uA, 25% of the branch at tt
xmcn outn cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1

* wire loads
c_wop outp vss 10f
c_won outn vss 10f
c_wdp dp vss 8f
c_wdn dn vss 8f
c_wcm cmsense vss 5f
.ends
