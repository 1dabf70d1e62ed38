* tulvga function: power-up, calibration and a 5 MHz tone at maximum gain
.include "$ROOT/benches/cal_fixture.spice"
.param ramp=1u

* 1 mV peak differential tone once the trim is done
vd d 0 sin(0 1m 5e6 3.4u)

vrst rst_n 0 pwl(0 0 1.2u 0 1.2002u {vdd})
vgi0 gi0 0 {vdd}
vgi1 gi1 0 {vdd}
vgi2 gi2 0 {vdd}
vgi3 gi3 0 {vdd}

.control
tran 0.2n 4.4u
let out = v(outp) - v(outn)
meas tran t_done when v(done)=0.6 rise=1
meas tran done_end find v(done) at=4.39u
meas tran out_max max out from=4.0u to=4.4u
meas tran out_min min out from=4.0u to=4.4u
meas tran outp_dc avg v(outp) from=4.0u to=4.4u
meas tran outn_dc avg v(outn) from=4.0u to=4.4u
let tone_gain_db = db((out_max - out_min)/2/1m)
* the stated output common mode, 0.52 V below vdd
let out_level = v(vdd)[length(v(vdd))-1] - 0.52
let outp_error_mv = 1000*(outp_dc - out_level)
let outn_error_mv = 1000*(outn_dc - out_level)
let works = 0
if done_end > 0.5*v(vdd)[length(v(vdd))-1]
  if tone_gain_db >= 34.5 and tone_gain_db <= 37.5
    if abs(outp_error_mv) <= 50 and abs(outn_error_mv) <= 50
      let works = 1
    end
  end
end
print tone_gain_db outp_error_mv outn_error_mv works
.endc
.end
