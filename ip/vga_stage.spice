* tulvga VGA TC-TI stage, K = 2, binary-weighted degeneration
.subckt vga_stage inp inn outp outn cmsense cmctrl vbn g0 g1 g2 g3 ib vdd vss

* bias
xmc ib ib nb vss sg13_lv_nmos w=2u l=2u ng=1             ; cascode gate one Vgs above nb
xmb nb vbn vss vss sg13_lv_nmos w=4u l=1u ng=1           ; narrow, so the sinks' lower devices keep 0.3 V
xrf nb vbn vss rppd w=0.5u l=100u                        ; gate filter with the tail gates

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=80u l=0.3u ng=10       ; gm 4.1 mS at 235 uA, gm R_S = 3.1 at code 15, small gate for stage 1's pole
xm1n dn inn sn vss sg13_lv_nmos w=80u l=0.3u ng=10

* split tails
xmtp sp vbn vss vss sg13_lv_nmos w=96u l=1u ng=24        ; 24 x the diode
xmtn sn vbn vss vss sg13_lv_nmos w=96u l=1u ng=24

* degeneration array, G_u (1 + code)
xru1 sp au1 vss rppd w=1u l=46u                          ; R_u/2 = 12.1k
xsu au1 vdd bu1 vss sg13_lv_nmos w=2u l=0.13u ng=1       ; always on, as the bit 0 switch
xru2 bu1 sn vss rppd w=1u l=46u

* bit 0, R_u
xr01 sp a01 vss rppd w=1u l=46u
xs0 a01 g0 b01 vss sg13_lv_nmos w=2u l=0.13u ng=1
xr02 b01 sn vss rppd w=1u l=46u

* bit 1, R_u/2
xr11 sp a11 vss rppd w=1u l=23u
xs1 a11 g1 b11 vss sg13_lv_nmos w=4u l=0.13u ng=1        ; switch width scales with the branch
xr12 b11 sn vss rppd w=1u l=23u

* bit 2, R_u/4
xr21 sp a21 vss rppd w=2u l=23u
xs2 a21 g2 b21 vss sg13_lv_nmos w=8u l=0.13u ng=2
xr22 b21 sn vss rppd w=2u l=23u

* bit 3, R_u/8
xr31 sp a31 vss rppd w=4u l=23u
xs3 a31 g3 b31 vss sg13_lv_nmos w=16u l=0.13u ng=4
xr32 b31 sn vss rppd w=4u l=23u

* PMOS mirrors
* No source resistors here: at 1.08 V they would push the pair into triode,
* and the mirror noise is divided by stage 1's gain.
xm2p dp dp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4
xm3p outp dp vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8       ; K = 2
xm2n dn dn vdd vdd sg13_lv_pmos w=40u l=0.3u ng=4
xm3n outn dn vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=39.5u                      ; R_L 10.4k, 6.2k with R_sense and the mirror r_o
xrln outn vss vss rppd w=1u l=39.5u
xrsp outp cmsense vss rppd w=0.5u l=198u                 ; 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=198u

* fixed sinks, cascoded
xmfp fp vbn vss vss sg13_lv_nmos w=80u l=1u ng=20        ; 200 uA
xmkp outp ib fp vss sg13_lv_nmos w=40u l=0.4u ng=5
xmfn fn vbn vss vss sg13_lv_nmos w=80u l=1u ng=20
xmkn outn ib fn vss sg13_lv_nmos w=40u l=0.4u ng=5

* controlled sinks
xmcp outp cmctrl vss vss sg13_lv_nmos w=4u l=1u ng=1     ; 95 uA at code 15, more at code 0 as the DAC share falls
xmcn outn cmctrl vss vss sg13_lv_nmos w=4u l=1u ng=1

* wire loads
c_wop outp vss 15f
c_won outn vss 15f
c_wsp sp vss 5f
c_wsn sn vss 5f
c_wcm cmsense vss 5f
.ends
