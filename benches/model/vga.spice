* tulvga model parameters: VGA stage at every gain code into the DAC, comparator and ADC
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source
rfixed ib_fixed 0 10k

* The drive stands for stage 1's outputs at their common mode. Their
* resistance is left out because the stage-1 deck has that pole.
vcmi cmi 0 @MID_CM@
vd d 0 dc 0 ac 1
esp inp cmi d 0 0.5
esn inn cmi d 0 -0.5

* gain code
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}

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

* test current into the outputs for the load resistance
itp 0 outp dc 0
itn 0 outn dc 0

.control
let supply = @VDD@
let code = 0
while code < 16
  alter vg0 dc = supply*(code - 2*floor(code/2))
  alter vg1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vg2 dc = supply*(floor(code/4) - 2*floor(code/8))
  alter vg3 dc = supply*floor(code/8)
  ac dec 40 1e5 2e9
  let response = (v(outp)-v(outn))
  wrdata vga_ac_{$&code}.txt response
  let code = code + 1
end

* load resistance at code 15: 1 uA more into outp and 1 uA less into outn
op
let out_cm_v = (v(outp)+v(outn))/2
let base = v(outp)-v(outn)
print out_cm_v

* Each op is a new plot, so the first difference is carried in a variable.
set base_v = $&base
alter itp dc = 1u
alter itn dc = -1u
op
let load_ohm = (v(outp)-v(outn)-$base_v)/2e-6
print load_ohm
.endc
.end
