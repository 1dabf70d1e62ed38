* tulvga trim fixture: ramped supply, source, clock, search logic, DUT and ADC load
.include "$ROOT/benches/cells.spice"
.include "$ROOT/benches/offset_search_cosim.spice"
.include "$ROOT/benches/bias_source.spice"

* least time from a valid supply to rst_n release that the trim needs (the
* common mode at ss_hot is the last to settle, benches/startup.spice)
.param release=1.55u

* supply and vcm ramp up together over {ramp}, and the bias mirror follows.
* The dc values serve an op or ac analysis of the powered chain.
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vcm vcm 0 dc 0.7 pwl(0 0 {ramp} 0.7)
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source

* differential source on node d, 200 ohm a side
vcmi cmi 0 dc 0.7 pwl(0 0 {ramp} 0.7)
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 200
rsn sn inn 200

* 20 MHz clock from {clock_start} on, rising 0.4 ns before rst_n is released
* at {release_at}, the worst phase for the search time, because the
* synchroniser then waits almost a whole period
vclk clk 0 pulse(0 {vdd} {release_at - 0.4n - 50n*floor((release_at - 0.4n - clock_start)/50n)}
+ 0.2n 0.2n 24.8n 50n)

xlogic clk rst_n dec gi0 gi1 gi2 gi3 d0 d1 d2 d3 d4 d5 half busy done g0 g1 g2 g3
+ offset_search_ds

xdut inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk busy dec
+ d0 d1 d2 d3 d4 d5 half vdd 0 tulvga

* ADC input, 200 fF a side
cop outp 0 200f
con outn 0 200f
