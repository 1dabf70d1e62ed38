* tulvga model parameters: offset DAC alone, outputs held at the VGA's output common mode
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/bias_source.spice"

* supply and bias
vdd vdd 0 {vdd}
vcm vcm 0 0.7
xbias ib_fixed ib_vga ib_dac vdd 0 bias_source
rfixed ib_fixed 0 10k
rvga ib_vga 0 10k

* outputs held
vop outp 0 @OUT_CM@
von outn 0 @OUT_CM@

* codes
vg0 g0 0 {vdd}
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vhalf half 0 0

xdac outp outn d0 d1 d2 d3 d4 d5 half g0 g1 g2 g3 vcm ib_dac vdd 0 offset_dac

.control
set supply = @VDD@

* A source's current is minus what the DAC sinks from its node, so these
* figures are outp's sink less outn's, in uA. Each op is a new plot, so
* every figure is echoed as soon as it is found.
op
let sink = 1e6*(i(von)-i(vop))
echo zero_ua = $&sink

* one bit at a time, then the half cell
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = $supply
  op
  let sink = 1e6*(i(von)-i(vop))
  echo d$bit = $&sink
  alter vd$bit dc = 0
end
alter vhalf dc = $supply
op
let sink = 1e6*(i(von)-i(vop))
echo half = $&sink
alter vhalf dc = 0

* codes 0 and 63 at every gain code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $supply*($code - 2*floor($code/2))
  alter vg0 dc = level
  let level = $supply*(floor($code/2) - 2*floor($code/4))
  alter vg1 dc = level
  let level = $supply*(floor($code/4) - 2*floor($code/8))
  alter vg2 dc = level
  let level = $supply*floor($code/8)
  alter vg3 dc = level
  op
  let sink = 1e6*(i(von)-i(vop))
  echo low$code = $&sink
  foreach bit 0 1 2 3 4 5
    alter vd$bit dc = $supply
  end
  op
  let sink = 1e6*(i(von)-i(vop))
  echo high$code = $&sink
  foreach bit 0 1 2 3 4 5
    alter vd$bit dc = 0
  end
end
.endc
.end
