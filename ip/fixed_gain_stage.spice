* tulvga fixed-gain TC-TI stage (K = 1)
.subckt fixed_gain_stage inp inn outp outn cmsense cmctrl vbn ib vdd vss

* bias diodes, stacked for the cascode gate
xmc ib ib nb vss sg13_lv_nmos w=2u l=2u ng=1
* narrow, so the sinks' lower devices keep 0.3 V
xmb nb vbn vss vss sg13_lv_nmos w=8u l=2u ng=1
* 10 uA reference, L matched to every vbn mirror
xrf nb vbn vss rppd w=0.5u l=100u
* 53k with the tail gates, a 2 MHz pole on the diode's noise

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=200u l=0.5u ng=20
* gm about 5.8 mS at 300 uA, gm R_S >= 3
xm1n dn inn sn vss sg13_lv_nmos w=200u l=0.5u ng=20

* split tails
xmtp sp vbn vss vss sg13_lv_nmos w=240u l=2u ng=30
* 300 uA, long L so the tail conductance barely loads R_S
xmtn sn vbn vss vss sg13_lv_nmos w=240u l=2u ng=30

* degeneration, 2 R_S
xrs sp sn vss rppd w=4u l=16u
* 1.06k

* PMOS mirrors with source degeneration
xrdp vdd ap vss rppd w=4u l=6u
* 400 ohm, 0.12 V at 300 uA
xm2p dp dp ap vdd sg13_lv_pmos w=100u l=0.3u ng=10
* W/L 330 for Vsg headroom at ss_cold, short L for the mirror pole
xrop vdd bp vss rppd w=4u l=6u
xm3p outp dp bp vdd sg13_lv_pmos w=100u l=0.3u ng=10
* K = 1
xrdn vdd an vss rppd w=4u l=6u
xm2n dn dn an vdd sg13_lv_pmos w=100u l=0.3u ng=10
xron vdd bn vss rppd w=4u l=6u
xm3n outn dn bn vdd sg13_lv_pmos w=100u l=0.3u ng=10

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=40u
* R_L 10.6k, 6.4k with R_sense and the mirror r_o
xrln outn vss vss rppd w=1u l=40u
xrsp outp cmsense vss rppd w=0.5u l=200u
* 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=200u

* fixed sinks, cascoded
xmfp fp vbn vss vss sg13_lv_nmos w=120u l=2u ng=15
* 15 x the diode, 150 uA
xmkp outp ib fp vss sg13_lv_nmos w=48u l=0.5u ng=6
* cascode keeps r_o well above R_L
xmfn fn vbn vss vss sg13_lv_nmos w=120u l=2u ng=15
xmkn outn ib fn vss sg13_lv_nmos w=48u l=0.5u ng=6

* controlled sinks
xmcp outp cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1
* about 70 uA at tt, 23% of the branch
xmcn outn cmctrl vss vss sg13_lv_nmos w=3u l=1u ng=1

* wire loads
c_wop outp vss 10f
c_won outn vss 10f
c_wdp dp vss 8f
c_wdn dn vss 8f
c_wcm cmsense vss 5f
.ends
