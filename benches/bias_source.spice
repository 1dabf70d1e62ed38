* tulvga bench bias: the chip's three 10 uA currents from a PMOS mirror on vdd
.subckt bias_source ib_fixed ib_vga ib_dac vdd vss

* The reference sink stands for the chip's bandgap current; the pins see
* only the PMOS outputs, as they would on the chip.
iref ref vss 10u
xmref ref ref vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmf ib_fixed ref vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmv ib_vga ref vdd vdd sg13_lv_pmos w=8u l=2u ng=1
xmd ib_dac ref vdd vdd sg13_lv_pmos w=8u l=2u ng=1
.ends bias_source
