* tulvga model parameters: VGA settling after a gain-code step
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source
rfixed ib_fixed 0 10k

* 10 mV at the VGA input
vinp inp 0 {@MID_CM@ + 5m}
vinn inn 0 {@MID_CM@ - 5m}

* code 15, 0 from 100 ns, 15 again from 300 ns, 0.2 ns edges
vg0 g0 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 300n 0 300.2n {vdd})
vg1 g1 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 300n 0 300.2n {vdd})
vg2 g2 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 300n 0 300.2n {vdd})
vg3 g3 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 300n 0 300.2n {vdd})

* stage under test
xvga inp inn outp outn cms2 cmr2 cmc2 cmb2 g0 g1 g2 g3 ib_vga vdd 0 vga_stage
xcmfb2 cms2 cmr2 cmc2 cmb2 vdd 0 cmfb_amp

* its load: DAC at mid-scale, comparator idle, ADC 200 fF a side
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
vhalf half 0 0
xdac outp outn d0 d1 d2 d3 d4 d5 half g0 g1 g2 g3 vcm ib_dac vdd 0 offset_dac
vclk clk 0 {vdd}
ven en 0 0
xcomp outp outn clk en dec vdd 0 strongarm_comparator
cop outp 0 200f
con outn 0 200f

.control
tran 0.1n 500n 0 0.25n
let out = v(outp)-v(outn)
wrdata vga_step.txt out
.endc
.end
