* tulvga stability: loop gain of both common-mode loops at gain codes 0 and 15
.include "$ROOT/benches/chain_drive.spice"

* inputs at their common mode, comparator off
vd d 0 0
vclk clk 0 {vdd}
ven en 0 0

* The chain as in the top level, with each control line opened by a source.
* The translator's gate loads the line with far less than the compensation
* capacitor, so voltage injection gives the loop gain directly.
xstage1 inp inn midp midn cms1 cmr1 cmc1 cmb1 ib_fixed vdd 0 fixed_gain_stage
xcmfb1 cms1 cmr1 amp1 cmb1 vdd 0 cmfb_amp
vinj1 cmc1 amp1 dc 0 ac 0
xvga midp midn outp outn cms2 cmr2 cmc2 cmb2 g0 g1 g2 g3 ib_vga vdd 0 vga_stage
xcmfb2 cms2 cmr2 amp2 cmb2 vdd 0 cmfb_amp
vinj2 cmc2 amp2 dc 0 ac 0
xdac outp outn d0 d1 d2 d3 d4 d5 half g0 g1 g2 g3 vcm ib_dac vdd 0 offset_dac
xcomp outp outn clk en dec vdd 0 strongarm_comparator
cop outp 0 200f
con outn 0 200f

.control
* loop gain of each loop in turn, the other one closed
let pm = vector(4)*0
let k = 0
while k < 4
  if k = 2
    alter vg0 dc = 0
    alter vg1 dc = 0
    alter vg2 dc = 0
    alter vg3 dc = 0
  end
  op
  let cmctrl_fixed_v = v(cmc1)
  let cmctrl_vga_v = v(cmc2)
  print cmctrl_fixed_v cmctrl_vga_v
  alter vinj1 acmag = 1
  alter vinj2 acmag = 0
  ac dec 40 1e3 1e9
  let loop = -v(amp1)/v(cmc1)
  meas ac ugf when vdb(loop)=0 fall=1
  let loop_phase = cph(loop)
  meas ac phase_ugf find loop_phase at=ugf
  let pm[k] = 180 + phase_ugf*180/pi
  alter vinj1 acmag = 0
  alter vinj2 acmag = 1
  ac dec 40 1e3 1e9
  let loop = -v(amp2)/v(cmc2)
  meas ac ugf when vdb(loop)=0 fall=1
  let loop_phase = cph(loop)
  meas ac phase_ugf find loop_phase at=ugf
  let pm[k+1] = 180 + phase_ugf*180/pi
  let k = k + 2
end
let fixed_pm_code15 = pm[0]
let vga_pm_code15 = pm[1]
let fixed_pm_code0 = pm[2]
let vga_pm_code0 = pm[3]
print fixed_pm_code15 vga_pm_code15 fixed_pm_code0 vga_pm_code0
echo fixed_pm_code15 = $&fixed_pm_code15 > margins.txt
echo fixed_pm_code0 = $&fixed_pm_code0 >> margins.txt
echo vga_pm_code15 = $&vga_pm_code15 >> margins.txt
echo vga_pm_code0 = $&vga_pm_code0 >> margins.txt
.endc
.end
