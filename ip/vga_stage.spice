* tulvga VGA TC-TI stage, K = 2, binary-weighted degeneration
.subckt vga_stage inp inn outp outn cmsense cmref cmctrl cmbias g0 g1 g2 g3 ib vdd vss

* bias diode
xmb ib vbn vss vss sg13_lv_nmos w=16u l=4u ng=1           ; pin at one Vgs
xrf ib vbn vss rppd w=0.5u l=10u                         ; 5.3k, a 0.2 us filter with the 40 pF of gates on vbn

* input pair
xm1p dp inp sp vss sg13_lv_nmos w=120u l=0.3u ng=8       ; gm 4.8 mS at 250 uA, gm R_S = 4.3 at code 15
xm1n dn inn sn vss sg13_lv_nmos w=120u l=0.3u ng=8

* split tails
* Long and wide, because their V_DS follows stage 1's output common mode
* from 0.19 V at ss_cold to 0.65 V at ff_hot.
xmtp sp vbn vss vss sg13_lv_nmos w=384u l=4u ng=24       ; 24 x the diode
xmtn sn vbn vss vss sg13_lv_nmos w=384u l=4u ng=24

* degeneration array, G_u (1 + code)
* Every branch half is made of one unit, w=1u l=27.6u (7.2k), in series or
* in parallel, so the weights track over process and temperature.
xru1a sp mu1 vss rppd w=1u l=27.6u                       ; R_u/2 = 14.4k, two units in series
xru1b mu1 au1 vss rppd w=1u l=27.6u
xsu au1 vdd bu1 vss sg13_lv_nmos w=2u l=0.13u ng=1       ; always on, as the bit 0 switch
xru2a bu1 mu2 vss rppd w=1u l=27.6u
xru2b mu2 sn vss rppd w=1u l=27.6u

* bit 0, R_u
xr01a sp m01 vss rppd w=1u l=27.6u
xr01b m01 a01 vss rppd w=1u l=27.6u
xs0 a01 g0 b01 vss sg13_lv_nmos w=2u l=0.13u ng=1
xr02a b01 m02 vss rppd w=1u l=27.6u
xr02b m02 sn vss rppd w=1u l=27.6u

* bit 1, R_u/2
xr11 sp a11 vss rppd w=1u l=27.6u                        ; one unit
xs1 a11 g1 b11 vss sg13_lv_nmos w=4u l=0.13u ng=1        ; switch width scales with the branch
xr12 b11 sn vss rppd w=1u l=27.6u

* bit 2, R_u/4
xr21a sp a21 vss rppd w=1u l=27.6u                       ; two units in parallel
xr21b sp a21 vss rppd w=1u l=27.6u
xs2 a21 g2 b21 vss sg13_lv_nmos w=8u l=0.13u ng=2
xr22a b21 sn vss rppd w=1u l=27.6u
xr22b b21 sn vss rppd w=1u l=27.6u

* bit 3, R_u/8
xr31a sp a31 vss rppd w=1u l=27.6u                       ; four units in parallel
xr31b sp a31 vss rppd w=1u l=27.6u
xr31c sp a31 vss rppd w=1u l=27.6u
xr31d sp a31 vss rppd w=1u l=27.6u
xs3 a31 g3 b31 vss sg13_lv_nmos w=16u l=0.13u ng=4
xr32a b31 sn vss rppd w=1u l=27.6u
xr32b b31 sn vss rppd w=1u l=27.6u
xr32c b31 sn vss rppd w=1u l=27.6u
xr32d b31 sn vss rppd w=1u l=27.6u

* cascoded PMOS mirrors
* The mirror runs in weak inversion, so it needs only 0.23 V under the
* cascode, and its width lowers the impedance at the pair's drain without
* loading the output. The cascode keeps the mirror's r_o off R_L.
* The cascodes keep 10 um fingers to match the 3.4 um replica that sets vcas.
* The lv PMOS model needs more V_SG at wider fingers (40 mV more at 20 um and
* 190 mV at 40 um, ff_hot), which would push cp up into the mirror's V_DS.
xm2p dp dp vdd vdd sg13_lv_pmos w=320u l=0.3u ng=16
xm3p cp dp vdd vdd sg13_lv_pmos w=640u l=0.3u ng=32      ; K = 2
xmap outp vcas cp vdd sg13_lv_pmos w=120u l=0.3u ng=12
xm2n dn dn vdd vdd sg13_lv_pmos w=320u l=0.3u ng=16
xm3n cn dn vdd vdd sg13_lv_pmos w=640u l=0.3u ng=32
xman outn vcas cn vdd sg13_lv_pmos w=120u l=0.3u ng=12

* loads and common-mode sense
xrlp outp vss vss rppd w=1u l=30.4u                      ; R_L 8.0k
xrln outn vss vss rppd w=1u l=30.4u
xrsp outp cmsense vss rppd w=0.5u l=152u                 ; 10 R_L
xrsn outn cmsense vss rppd w=0.5u l=152u

* fixed sinks, cascoded
xmfp fp vbn vss vss sg13_lv_nmos w=320u l=4u ng=20       ; 200 uA
xmkp outp kg fp vss sg13_lv_nmos w=40u l=0.4u ng=5
xmfn fn vbn vss vss sg13_lv_nmos w=320u l=4u ng=20
xmkn outn kg fn vss sg13_lv_nmos w=40u l=0.4u ng=5

* controlled sinks, driven as in stage 1
* They also take up the DAC's common-mode share as it falls at low gain codes.
xrct vdd ct vss rppd w=0.5u l=9.5u                        ; 5k, sets the loop gain
xmct cd cmctrl ct vdd sg13_lv_pmos w=24u l=1u ng=3
xmcd cd cd vss vss sg13_lv_nmos w=4u l=2u ng=1
xmcp outp cd vss vss sg13_lv_nmos w=32u l=2u ng=8        ; 8 x the diode
xmcn outn cd vss vss sg13_lv_nmos w=32u l=2u ng=8

* cascode gate, a 1/35 replica of the cascode 0.26 V below vdd
xrt vdd pt vss rppd w=0.5u l=50u                         ; 26k
xmcr vcas vcas pt vdd sg13_lv_pmos w=3.4u l=0.3u ng=1
xmsr vcas vbn vss vss sg13_lv_nmos w=16u l=4u ng=1        ; 10 uA

* common-mode reference, 0.49 to 0.54 V below vdd over the corners
* A fixed drop below vdd keeps the cascode and the mirror in saturation at
* every supply, and the level stays above 0.5 V for the DAC and comparator.
xrx vdd cmref vss rppd w=0.5u l=92u                      ; 48k
xmsx cmref vbn vss vss sg13_lv_nmos w=16u l=4u ng=1

* cascode gate for the fixed sinks
xrq vdd aq vss rppd w=0.5u l=50u
xmq kg vcas aq vdd sg13_lv_pmos w=3.4u l=0.3u ng=1       ; 10 uA, as the replica
xrk kg kd vss rppd w=0.5u l=38u                          ; 20k
xmkd kd kd vss vss sg13_lv_nmos w=4u l=1u ng=1

* bias current for the CMFB amplifier
xrc vdd ac vss rppd w=0.5u l=50u
xmcb cmbias vcas ac vdd sg13_lv_pmos w=3.4u l=0.3u ng=1  ; 10 uA at tt, 8 to 13 uA over the corners

.ends
