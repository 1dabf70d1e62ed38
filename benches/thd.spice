* tulvga thd: 400 mVppd output at 5 MHz, at gain code 15 unless gain_code is set
.include "$ROOT/benches/chain_fixture.spice"

.param amplitude=1m
vd d 0 dc 0 ac 1 sin(0 {amplitude} 5e6)
vclk clk 0 {vdd}
ven en 0 0

.control
* input amplitude for 0.2 V peak differential at the output
op
ac lin 1 5e6 5e6
let gain_5mhz = mag(v(outp)-v(outn))
let amplitude_in = 0.2/gain_5mhz
set amplitude_in = $&amplitude_in
alterparam amplitude = $amplitude_in
reset

* A second run corrects the amplitude for the chain's compression. The chain
* settles within 100 ns of the tone's start, and two periods follow.
save outp outn g3
repeat 2
  tran 0.5n 500n 0 2n
  let out = v(outp) - v(outn)
  meas tran out_max max out from=100n to=500n
  meas tran out_min min out from=100n to=500n
  let out_vppd_mv = 1000*(out_max - out_min)
  let amplitude_in = $amplitude_in*400/out_vppd_mv
  set amplitude_in = $&amplitude_in
  alterparam amplitude = $amplitude_in
  reset
end
let out_cm_mv = 1000*(mean(v(outp)) + mean(v(outn)))/2
let vg3_level = v(g3)[0]
print vg3_level out_vppd_mv out_cm_mv
wrdata thd_wave.txt out
.endc
.end
