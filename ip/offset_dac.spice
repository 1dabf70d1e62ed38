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
xm1a da vcm sa vss sg13_lv_nmos w=7.5u l=0.3u ng=1
xm1b db tap sb vss sg13_lv_nmos w=7.5u l=0.3u ng=1

* replica degeneration, 16 x the VGA resistors, held at code 15
* The replica never follows the gain code, so the line stays still when
* the code changes. The cells' switched groups carry the gain tracking.
* Two 0.25 um switches in series stand in for 0.125 um, below the minimum width.
xru1 sa au1 vss rppd w=1u l=883u
xsu1 au1 vdd cu1 vss sg13_lv_nmos w=0.25u l=0.13u
xsu2 cu1 vdd bu1 vss sg13_lv_nmos w=0.25u l=0.13u
xru2 bu1 sb vss rppd w=1u l=883u
xr01 sa a01 vss rppd w=1u l=883u
xs01 a01 vdd c01 vss sg13_lv_nmos w=0.25u l=0.13u
xs02 c01 vdd b01 vss sg13_lv_nmos w=0.25u l=0.13u
xr02 b01 sb vss rppd w=1u l=883u
xr11 sa a11 vss rppd w=1u l=442u
xs1 a11 vdd b11 vss sg13_lv_nmos w=0.25u l=0.13u
xr12 b11 sb vss rppd w=1u l=442u
xr21 sa a21 vss rppd w=2u l=442u
xs2 a21 vdd b21 vss sg13_lv_nmos w=0.5u l=0.13u
xr22 b21 sb vss rppd w=2u l=442u
xr31 sa a31 vss rppd w=4u l=442u
xs3 a31 vdd b31 vss sg13_lv_nmos w=1u l=0.13u
xr32 b31 sb vss rppd w=4u l=442u

* replica mirror
* Large, because its mismatch scales with the 16 uA branch current, which is
* 5 times the output current.
xmpa da da vdd vdd sg13_lv_pmos w=40u l=4u ng=4
xmpb db da vdd vdd sg13_lv_pmos w=40u l=4u ng=4

* drain equaliser
* The OTA holds db at da by driving the cell gates, because 1 mV between the
* replica drains moves the output current by about 0.2 %. It has PMOS inputs
* since da follows vdd while the cell gates sit near 0.3 V.
xmot ota_tail da vdd vdd sg13_lv_pmos w=20u l=4u ng=2 ; half of the replica diode
xmoa ota_mirror db ota_tail ota_tail sg13_lv_pmos w=16u l=1u ng=4
xmob ota_out da ota_tail ota_tail sg13_lv_pmos w=16u l=1u ng=4
xmoc ota_mirror ota_mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 ; short, for a mirror pole well above the 6 MHz crossover
xmod ota_out ota_mirror vss vss sg13_lv_nmos w=1u l=1u ng=1
vloop line ota_out dc 0 ; opened by the loop-gain bench, a short in layout
xrz db da vss rppd w=0.5u l=577u ; 300k, keeps the db pole above the loop crossover

* reference cell
xmref dref line vss vss sg13_lv_nmos w=5.4u l=3u ng=36 ; a whole unit at code 15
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

* binary cells, 36 fingers of 0.15u x 3u a unit at code 15
* Each cell is a fixed group and four groups weighted 2 : 4 : 8 : 16 (the
* fixed one 6) that the gain code switches in their drains, so the DAC scale
* follows the VGA gain within a few percent while the line stays still.
* A group that is off is not turned off: its two halves sink from outp and
* outn alike, which keeps the DAC's common-mode current and every cell
* drain where they were. The half cell uses groups of double length.

* c0
xmc0f c0 line vss vss sg13_lv_nmos w=0.9u l=3u ng=6
xmc0g0a c0g0a line vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xmc0g0b c0g0b line vss vss sg13_lv_nmos w=0.15u l=3u ng=1
xsc0g0a c0g0a g0_p c0 vss sg13_lv_nmos w=0.15u l=0.13u
xsc0g0b c0g0b g0_p c0 vss sg13_lv_nmos w=0.15u l=0.13u
xdc0g0a c0g0a g0_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc0g0b c0g0b g0_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc0g1a c0g1a line vss vss sg13_lv_nmos w=0.3u l=3u ng=2
xmc0g1b c0g1b line vss vss sg13_lv_nmos w=0.3u l=3u ng=2
xsc0g1a c0g1a g1_p c0 vss sg13_lv_nmos w=0.28u l=0.13u
xsc0g1b c0g1b g1_p c0 vss sg13_lv_nmos w=0.28u l=0.13u
xdc0g1a c0g1a g1_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc0g1b c0g1b g1_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc0g2a c0g2a line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xmc0g2b c0g2b line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xsc0g2a c0g2a g2_p c0 vss sg13_lv_nmos w=0.56u l=0.13u
xsc0g2b c0g2b g2_p c0 vss sg13_lv_nmos w=0.56u l=0.13u
xdc0g2a c0g2a g2_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc0g2b c0g2b g2_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc0g3a c0g3a line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xmc0g3b c0g3b line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xsc0g3a c0g3a g3_p c0 vss sg13_lv_nmos w=1.12u l=0.13u
xsc0g3b c0g3b g3_p c0 vss sg13_lv_nmos w=1.12u l=0.13u
xdc0g3a c0g3a g3_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc0g3b c0g3b g3_n outn vss sg13_lv_nmos w=0.15u l=0.13u

* c1
xmc1f c1 line vss vss sg13_lv_nmos w=1.8u l=3u ng=12
xmc1g0a c1g0a line vss vss sg13_lv_nmos w=0.3u l=3u ng=2
xmc1g0b c1g0b line vss vss sg13_lv_nmos w=0.3u l=3u ng=2
xsc1g0a c1g0a g0_p c1 vss sg13_lv_nmos w=0.28u l=0.13u
xsc1g0b c1g0b g0_p c1 vss sg13_lv_nmos w=0.28u l=0.13u
xdc1g0a c1g0a g0_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc1g0b c1g0b g0_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc1g1a c1g1a line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xmc1g1b c1g1b line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xsc1g1a c1g1a g1_p c1 vss sg13_lv_nmos w=0.56u l=0.13u
xsc1g1b c1g1b g1_p c1 vss sg13_lv_nmos w=0.56u l=0.13u
xdc1g1a c1g1a g1_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc1g1b c1g1b g1_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc1g2a c1g2a line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xmc1g2b c1g2b line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xsc1g2a c1g2a g2_p c1 vss sg13_lv_nmos w=1.12u l=0.13u
xsc1g2b c1g2b g2_p c1 vss sg13_lv_nmos w=1.12u l=0.13u
xdc1g2a c1g2a g2_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc1g2b c1g2b g2_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc1g3a c1g3a line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xmc1g3b c1g3b line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xsc1g3a c1g3a g3_p c1 vss sg13_lv_nmos w=2.24u l=0.13u
xsc1g3b c1g3b g3_p c1 vss sg13_lv_nmos w=2.24u l=0.13u
xdc1g3a c1g3a g3_n outp vss sg13_lv_nmos w=0.28u l=0.13u
xdc1g3b c1g3b g3_n outn vss sg13_lv_nmos w=0.28u l=0.13u

* c2
xmc2f c2 line vss vss sg13_lv_nmos w=3.6u l=3u ng=24
xmc2g0a c2g0a line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xmc2g0b c2g0b line vss vss sg13_lv_nmos w=0.6u l=3u ng=4
xsc2g0a c2g0a g0_p c2 vss sg13_lv_nmos w=0.56u l=0.13u
xsc2g0b c2g0b g0_p c2 vss sg13_lv_nmos w=0.56u l=0.13u
xdc2g0a c2g0a g0_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc2g0b c2g0b g0_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc2g1a c2g1a line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xmc2g1b c2g1b line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xsc2g1a c2g1a g1_p c2 vss sg13_lv_nmos w=1.12u l=0.13u
xsc2g1b c2g1b g1_p c2 vss sg13_lv_nmos w=1.12u l=0.13u
xdc2g1a c2g1a g1_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc2g1b c2g1b g1_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc2g2a c2g2a line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xmc2g2b c2g2b line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xsc2g2a c2g2a g2_p c2 vss sg13_lv_nmos w=2.24u l=0.13u
xsc2g2b c2g2b g2_p c2 vss sg13_lv_nmos w=2.24u l=0.13u
xdc2g2a c2g2a g2_n outp vss sg13_lv_nmos w=0.28u l=0.13u
xdc2g2b c2g2b g2_n outn vss sg13_lv_nmos w=0.28u l=0.13u
xmc2g3a c2g3a line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xmc2g3b c2g3b line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xsc2g3a c2g3a g3_p c2 vss sg13_lv_nmos w=4.48u l=0.13u
xsc2g3b c2g3b g3_p c2 vss sg13_lv_nmos w=4.48u l=0.13u
xdc2g3a c2g3a g3_n outp vss sg13_lv_nmos w=0.56u l=0.13u
xdc2g3b c2g3b g3_n outn vss sg13_lv_nmos w=0.56u l=0.13u

* c3
xmc3f c3 line vss vss sg13_lv_nmos w=7.2u l=3u ng=48
xmc3g0a c3g0a line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xmc3g0b c3g0b line vss vss sg13_lv_nmos w=1.2u l=3u ng=8
xsc3g0a c3g0a g0_p c3 vss sg13_lv_nmos w=1.12u l=0.13u
xsc3g0b c3g0b g0_p c3 vss sg13_lv_nmos w=1.12u l=0.13u
xdc3g0a c3g0a g0_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdc3g0b c3g0b g0_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmc3g1a c3g1a line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xmc3g1b c3g1b line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xsc3g1a c3g1a g1_p c3 vss sg13_lv_nmos w=2.24u l=0.13u
xsc3g1b c3g1b g1_p c3 vss sg13_lv_nmos w=2.24u l=0.13u
xdc3g1a c3g1a g1_n outp vss sg13_lv_nmos w=0.28u l=0.13u
xdc3g1b c3g1b g1_n outn vss sg13_lv_nmos w=0.28u l=0.13u
xmc3g2a c3g2a line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xmc3g2b c3g2b line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xsc3g2a c3g2a g2_p c3 vss sg13_lv_nmos w=4.48u l=0.13u
xsc3g2b c3g2b g2_p c3 vss sg13_lv_nmos w=4.48u l=0.13u
xdc3g2a c3g2a g2_n outp vss sg13_lv_nmos w=0.56u l=0.13u
xdc3g2b c3g2b g2_n outn vss sg13_lv_nmos w=0.56u l=0.13u
xmc3g3a c3g3a line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xmc3g3b c3g3b line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xsc3g3a c3g3a g3_p c3 vss sg13_lv_nmos w=8.96u l=0.13u
xsc3g3b c3g3b g3_p c3 vss sg13_lv_nmos w=8.96u l=0.13u
xdc3g3a c3g3a g3_n outp vss sg13_lv_nmos w=1.12u l=0.13u
xdc3g3b c3g3b g3_n outn vss sg13_lv_nmos w=1.12u l=0.13u

* c4
xmc4f c4 line vss vss sg13_lv_nmos w=14.4u l=3u ng=96
xmc4g0a c4g0a line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xmc4g0b c4g0b line vss vss sg13_lv_nmos w=2.4u l=3u ng=16
xsc4g0a c4g0a g0_p c4 vss sg13_lv_nmos w=2.24u l=0.13u
xsc4g0b c4g0b g0_p c4 vss sg13_lv_nmos w=2.24u l=0.13u
xdc4g0a c4g0a g0_n outp vss sg13_lv_nmos w=0.28u l=0.13u
xdc4g0b c4g0b g0_n outn vss sg13_lv_nmos w=0.28u l=0.13u
xmc4g1a c4g1a line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xmc4g1b c4g1b line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xsc4g1a c4g1a g1_p c4 vss sg13_lv_nmos w=4.48u l=0.13u
xsc4g1b c4g1b g1_p c4 vss sg13_lv_nmos w=4.48u l=0.13u
xdc4g1a c4g1a g1_n outp vss sg13_lv_nmos w=0.56u l=0.13u
xdc4g1b c4g1b g1_n outn vss sg13_lv_nmos w=0.56u l=0.13u
xmc4g2a c4g2a line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xmc4g2b c4g2b line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xsc4g2a c4g2a g2_p c4 vss sg13_lv_nmos w=8.96u l=0.13u
xsc4g2b c4g2b g2_p c4 vss sg13_lv_nmos w=8.96u l=0.13u
xdc4g2a c4g2a g2_n outp vss sg13_lv_nmos w=1.12u l=0.13u
xdc4g2b c4g2b g2_n outn vss sg13_lv_nmos w=1.12u l=0.13u
xmc4g3a c4g3a line vss vss sg13_lv_nmos w=19.2u l=3u ng=128
xmc4g3b c4g3b line vss vss sg13_lv_nmos w=19.2u l=3u ng=128
xsc4g3a c4g3a g3_p c4 vss sg13_lv_nmos w=17.92u l=0.13u
xsc4g3b c4g3b g3_p c4 vss sg13_lv_nmos w=17.92u l=0.13u
xdc4g3a c4g3a g3_n outp vss sg13_lv_nmos w=2.24u l=0.13u
xdc4g3b c4g3b g3_n outn vss sg13_lv_nmos w=2.24u l=0.13u

* c5
xmc5f c5 line vss vss sg13_lv_nmos w=28.8u l=3u ng=192
xmc5g0a c5g0a line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xmc5g0b c5g0b line vss vss sg13_lv_nmos w=4.8u l=3u ng=32
xsc5g0a c5g0a g0_p c5 vss sg13_lv_nmos w=4.48u l=0.13u
xsc5g0b c5g0b g0_p c5 vss sg13_lv_nmos w=4.48u l=0.13u
xdc5g0a c5g0a g0_n outp vss sg13_lv_nmos w=0.56u l=0.13u
xdc5g0b c5g0b g0_n outn vss sg13_lv_nmos w=0.56u l=0.13u
xmc5g1a c5g1a line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xmc5g1b c5g1b line vss vss sg13_lv_nmos w=9.6u l=3u ng=64
xsc5g1a c5g1a g1_p c5 vss sg13_lv_nmos w=8.96u l=0.13u
xsc5g1b c5g1b g1_p c5 vss sg13_lv_nmos w=8.96u l=0.13u
xdc5g1a c5g1a g1_n outp vss sg13_lv_nmos w=1.12u l=0.13u
xdc5g1b c5g1b g1_n outn vss sg13_lv_nmos w=1.12u l=0.13u
xmc5g2a c5g2a line vss vss sg13_lv_nmos w=19.2u l=3u ng=128
xmc5g2b c5g2b line vss vss sg13_lv_nmos w=19.2u l=3u ng=128
xsc5g2a c5g2a g2_p c5 vss sg13_lv_nmos w=17.92u l=0.13u
xsc5g2b c5g2b g2_p c5 vss sg13_lv_nmos w=17.92u l=0.13u
xdc5g2a c5g2a g2_n outp vss sg13_lv_nmos w=2.24u l=0.13u
xdc5g2b c5g2b g2_n outn vss sg13_lv_nmos w=2.24u l=0.13u
xmc5g3a c5g3a line vss vss sg13_lv_nmos w=38.4u l=3u ng=256
xmc5g3b c5g3b line vss vss sg13_lv_nmos w=38.4u l=3u ng=256
xsc5g3a c5g3a g3_p c5 vss sg13_lv_nmos w=35.84u l=0.13u
xsc5g3b c5g3b g3_p c5 vss sg13_lv_nmos w=35.84u l=0.13u
xdc5g3a c5g3a g3_n outp vss sg13_lv_nmos w=4.48u l=0.13u
xdc5g3b c5g3b g3_n outn vss sg13_lv_nmos w=4.48u l=0.13u

* ch
xmchf chalf line vss vss sg13_lv_nmos w=0.9u l=6u ng=6
xmchg0a chalfg0a line vss vss sg13_lv_nmos w=0.15u l=6u ng=1
xmchg0b chalfg0b line vss vss sg13_lv_nmos w=0.15u l=6u ng=1
xschg0a chalfg0a g0_p chalf vss sg13_lv_nmos w=0.15u l=0.13u
xschg0b chalfg0b g0_p chalf vss sg13_lv_nmos w=0.15u l=0.13u
xdchg0a chalfg0a g0_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdchg0b chalfg0b g0_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmchg1a chalfg1a line vss vss sg13_lv_nmos w=0.3u l=6u ng=2
xmchg1b chalfg1b line vss vss sg13_lv_nmos w=0.3u l=6u ng=2
xschg1a chalfg1a g1_p chalf vss sg13_lv_nmos w=0.28u l=0.13u
xschg1b chalfg1b g1_p chalf vss sg13_lv_nmos w=0.28u l=0.13u
xdchg1a chalfg1a g1_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdchg1b chalfg1b g1_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmchg2a chalfg2a line vss vss sg13_lv_nmos w=0.6u l=6u ng=4
xmchg2b chalfg2b line vss vss sg13_lv_nmos w=0.6u l=6u ng=4
xschg2a chalfg2a g2_p chalf vss sg13_lv_nmos w=0.56u l=0.13u
xschg2b chalfg2b g2_p chalf vss sg13_lv_nmos w=0.56u l=0.13u
xdchg2a chalfg2a g2_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdchg2b chalfg2b g2_n outn vss sg13_lv_nmos w=0.15u l=0.13u
xmchg3a chalfg3a line vss vss sg13_lv_nmos w=1.2u l=6u ng=8
xmchg3b chalfg3b line vss vss sg13_lv_nmos w=1.2u l=6u ng=8
xschg3a chalfg3a g3_p chalf vss sg13_lv_nmos w=1.12u l=0.13u
xschg3b chalfg3b g3_p chalf vss sg13_lv_nmos w=1.12u l=0.13u
xdchg3a chalfg3a g3_n outp vss sg13_lv_nmos w=0.15u l=0.13u
xdchg3b chalfg3b g3_n outn vss sg13_lv_nmos w=0.15u l=0.13u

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
