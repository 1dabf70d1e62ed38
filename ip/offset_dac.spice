* tulvga offset DAC, 6 bits plus half cell, with a VGA transconductor replica
.subckt offset_dac outp outn d0 d1 d2 d3 d4 d5 half g0 g1 g2 g3 vcm ib vdd vss

* bias diode
xmbias ib ib vss vss sg13_lv_nmos w=16u l=4u ng=4
xrf ib bias vss rppd w=0.5u l=100u ; gate filter with the tail gates

* reference divider on vcm, 51 mV across the replica gates
xrtop vcm tap vss rppd w=0.5u l=19.5u
xrbot tap vss vss rppd w=0.5u l=250u

* gain code drivers
xg0i_n g0_n g0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg0i_p g0_n g0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg0b_n g0_p g0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xg0b_p g0_p g0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg1i_n g1_n g1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1i_p g1_n g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg1b_n g1_p g1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xg1b_p g1_p g1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg2i_n g2_n g2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2i_p g2_n g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg2b_n g2_p g2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xg2b_p g2_p g2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg3i_n g3_n g3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3i_p g3_n g3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg3b_n g3_p g3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xg3b_p g3_p g3_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* replica tails, 15 uA each
* Longer than the VGA's 1 um tails, because a tail mismatch adds straight to
* the replica output current, which is only 0.5 uA at code 0. xrsh stands in
* for the output conductance they lack, which sets half the VGA's code 0 gain.
xmta sa bias vss vss sg13_lv_nmos w=24u l=4u ng=6
xmtb sb bias vss vss sg13_lv_nmos w=24u l=4u ng=6
xrsh sa sb vss rppd w=0.5u l=2000u

* replica input pair, 1/16 of the VGA pair
xm1a da vcm sa vss sg13_lv_nmos w=5u l=0.3u ng=1
xm1b db tap sb vss sg13_lv_nmos w=5u l=0.3u ng=1

* replica degeneration, 16 x the VGA resistors
* Two 0.25 um switches in series stand in for 0.125 um, below the minimum width.
xru1 sa au1 vss rppd w=1u l=736u
xsu1 au1 vdd cu1 vss sg13_lv_nmos w=0.25u l=0.13u
xsu2 cu1 vdd bu1 vss sg13_lv_nmos w=0.25u l=0.13u
xru2 bu1 sb vss rppd w=1u l=736u
xr01 sa a01 vss rppd w=1u l=736u
xs01 a01 g0_p c01 vss sg13_lv_nmos w=0.25u l=0.13u
xs02 c01 g0_p b01 vss sg13_lv_nmos w=0.25u l=0.13u
xr02 b01 sb vss rppd w=1u l=736u
xr11 sa a11 vss rppd w=1u l=368u
xs1 a11 g1_p b11 vss sg13_lv_nmos w=0.25u l=0.13u
xr12 b11 sb vss rppd w=1u l=368u
xr21 sa a21 vss rppd w=2u l=368u
xs2 a21 g2_p b21 vss sg13_lv_nmos w=0.5u l=0.13u
xr22 b21 sb vss rppd w=2u l=368u
xr31 sa a31 vss rppd w=4u l=368u
xs3 a31 g3_p b31 vss sg13_lv_nmos w=1u l=0.13u
xr32 b31 sb vss rppd w=4u l=368u

* replica mirror
* Large, because its mismatch scales with the 16 uA branch current, which is
* 5 times the output current at code 15 and 30 times at code 0.
xmpa da da vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmpb db da vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* drain equaliser
* The OTA holds db at da by driving the cell gates, because 1 mV between the
* replica drains moves the output current by about 0.2 %. It has PMOS inputs
* since da follows vdd while the cell gates sit between 0.3 and 0.6 V.
xmot ota_tail da vdd vdd sg13_lv_pmos w=20u l=4u ng=2 ; half of the replica diode
xmoa ota_mirror db ota_tail ota_tail sg13_lv_pmos w=16u l=1u ng=4
xmob line da ota_tail ota_tail sg13_lv_pmos w=16u l=1u ng=4
xmoc ota_mirror ota_mirror vss vss sg13_lv_nmos w=2u l=8u ng=1
xmod line ota_mirror vss vss sg13_lv_nmos w=2u l=8u ng=1
xrz db da vss rppd w=0.5u l=577u ; 300k, keeps the db pole above the loop crossover

* reference cell
xmref dref line vss vss sg13_lv_nmos w=1.5u l=8u ng=1
xsref db vdd dref vss sg13_lv_nmos w=0.15u l=0.13u ; as the bit 0 switch

* data drivers
xd0i_n d0_n d0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd0i_p d0_n d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd0b_n d0_p d0_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd0b_p d0_p d0_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd1i_n d1_n d1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1i_p d1_n d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd1b_n d1_p d1_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd1b_p d1_p d1_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2i_n d2_n d2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2i_p d2_n d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2b_n d2_p d2_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd2b_p d2_p d2_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd3i_n d3_n d3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3i_p d3_n d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd3b_n d3_p d3_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd3b_p d3_p d3_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd4i_n d4_n d4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4i_p d4_n d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd4b_n d4_p d4_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd4b_p d4_p d4_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd5i_n d5_n d5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5i_p d5_n d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd5b_n d5_p d5_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xd5b_p d5_p d5_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhi_n half_n half vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi_p half_n half vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhb_n half_p half_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xhb_p half_p half_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* binary cells, unit 1.5u x 8u
xc0 c0 line vss vss sg13_lv_nmos w=1.5u l=8u ng=1
xc1 c1 line vss vss sg13_lv_nmos w=3u l=8u ng=2
xc2 c2 line vss vss sg13_lv_nmos w=6u l=8u ng=4
xc3 c3 line vss vss sg13_lv_nmos w=12u l=8u ng=8
xc4 c4 line vss vss sg13_lv_nmos w=24u l=8u ng=16
xc5 c5 line vss vss sg13_lv_nmos w=48u l=8u ng=32

* half cell, two units in series
xch1 chalf line hmid vss sg13_lv_nmos w=1.5u l=8u ng=1
xch2 hmid line vss vss sg13_lv_nmos w=1.5u l=8u ng=1

* steering switches
xs0p outp d0_p c0 vss sg13_lv_nmos w=0.15u l=0.13u
xs0n outn d0_n c0 vss sg13_lv_nmos w=0.15u l=0.13u
xs1p outp d1_p c1 vss sg13_lv_nmos w=0.3u l=0.13u
xs1n outn d1_n c1 vss sg13_lv_nmos w=0.3u l=0.13u
xs2p outp d2_p c2 vss sg13_lv_nmos w=0.6u l=0.13u
xs2n outn d2_n c2 vss sg13_lv_nmos w=0.6u l=0.13u
xs3p outp d3_p c3 vss sg13_lv_nmos w=1.2u l=0.13u
xs3n outn d3_n c3 vss sg13_lv_nmos w=1.2u l=0.13u
xs4p outp d4_p c4 vss sg13_lv_nmos w=2.4u l=0.13u
xs4n outn d4_n c4 vss sg13_lv_nmos w=2.4u l=0.13u
xs5p outp d5_p c5 vss sg13_lv_nmos w=4.8u l=0.13u ng=2
xs5n outn d5_n c5 vss sg13_lv_nmos w=4.8u l=0.13u ng=2
xshp outp half_p chalf vss sg13_lv_nmos w=0.15u l=0.13u
xshn outn half_n chalf vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
c_wop outp vss 8f
c_won outn vss 8f
c_wline line vss 20f
c_wdb db vss 3f
c_wda da vss 3f
.ends
