* tulvga chain fixture: the drive, the DUT and the ADC load
.include "$ROOT/benches/chain_drive.spice"

xdut inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk en dec
+ d0 d1 d2 d3 d4 d5 half vdd 0 tulvga

* ADC input, 200 fF a side
cop outp 0 200f
con outn 0 200f
