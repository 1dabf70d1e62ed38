* tulvga VGA TC-TI stage (K = 2), binary-weighted degeneration
.subckt vga_stage inp inn outp outn cmsense cmctrl vbn g0 g1 g2 g3 ib vdd vss

* bias diodes, stacked for the cascode gate
xmc ib ib nb vss sg13_lv_nmos w=2u l=2u ng=1
* narrow, so the sinks' lower devices keep 0.3 V
xmb nb vbn vss vss sg13_lv_nmos w=4u l=1u ng=1
* 10 uA reference
xrf nb vbn vss rppd w=0.5u l=100u
* gate filter with the tail gates

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=160u l=0.5u ng=16
* gm 3.8 mS at 180 uA, gm R_S = 3 at code 15
xm1n dn inn sn vss sg13_lv_nmos w=160u l=0.5u ng=16

* split tails
xmtp sp vbn vss vss sg13_lv_nmos w=72u l=1u ng=18
* 18 x the diode, 180 uA
xmtn sn vbn vss vss sg13_lv_nmos w=72u l=1u ng=18

* degeneration array, G_u (1 + code)
xru1 sp au1 vss rppd w=1u l=46u
* fixed unit R_u/2, 12.1k
xsu au1 vdd bu1 vss sg13_lv_nmos w=2u l=0.13u ng=1
* always on, matches the bit 0 switch
xru2 bu1 sn vss rppd w=1u l=46u
xr01 sp a01 vss rppd w=1u l=46u
* bit 0, R_u
xs0 a01 g0 b01 vss sg13_lv_nmos w=2u l=0.13u ng=1
xr02 b01 sn vss rppd w=1u l=46u
xr11 sp a11 vss rppd w=1u l=23u
* bit 1, R_u/2
xs1 a11 g1 b11 vss sg13_lv_nmos w=4u l=0.13u ng=1
* switch width scales with the branch
xr12 b11 sn vss rppd w=1u l=23u
xr21 sp a21 vss rppd w=2u l=23u
* bit 2, R_u/4
xs2 a21 g2 b21 vss sg13_lv_nmos w=8u l=0.13u ng=2
xr22 b21 sn vss rppd w=2u l=23u
xr31 sp a31 vss rppd w=4u l=23u
* bit 3, R_u/8
xs3 a31 g3 b31 vss sg13_lv_nmos w=16u l=0.13u ng=4
xr32 b31 sn vss rppd w=4u l=23u

* PMOS mirrors, K = 2
xrdp vdd ap vss rppd w=2u l=5u
* 660 ohm, 0.12 V at 180 uA
xm2p dp dp ap vdd sg13_lv_pmos w=60u l=0.3u ng=6
* same density as stage 1
xrop vdd bp vss rppd w=4u l=5u
* half of the diode's
xm3p outp dp bp vdd sg13_lv_pmos w=120u l=0.3u ng=12
* 2 x the diode, 360 uA
xrdn vdd an vss rppd w=2u l=5u
xm2n dn dn an vdd sg13_lv_pmos w=60u l=0.3u ng=6
xron vdd bn vss rppd w=4u l=5u
xm3n outn dn bn vdd sg13_lv_pmos w=120u l=0.3u ng=12

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=25u
* R_L 6.6k
xrln outn vss vss rppd w=1u l=25u
xrsp outp cmsense vss rppd w=0.5u l=125u
* 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=125u

* fixed sinks, cascoded
xmfp fp vbn vss vss sg13_lv_nmos w=28u l=1u ng=7
* 7 x the diode, 75 uA
xmkp outp ib fp vss sg13_lv_nmos w=24u l=0.5u ng=3
xmfn fn vbn vss vss sg13_lv_nmos w=28u l=1u ng=7
xmkn outn ib fn vss sg13_lv_nmos w=24u l=0.5u ng=3

* controlled sinks
xmcp outp cmctrl vss vss sg13_lv_nmos w=4u l=1u ng=1
* 72 uA at code 15, up to 150 uA at code 0 as the DAC share falls
xmcn outn cmctrl vss vss sg13_lv_nmos w=4u l=1u ng=1

* wire loads
c_wop outp vss 15f
c_won outn vss 15f
c_wsp sp vss 5f
c_wsn sn vss 5f
c_wcm cmsense vss 5f
.ends
