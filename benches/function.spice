* tulvga function: power-up, calibration and a 5 MHz tone at maximum gain
.include "$ROOT/benches/cal_fixture.spice"

* 1 us supply ramp, and rst_n released {release} after it, as in the cal bench
.param ramp=1u
.param release_at={ramp + release}
.param clock_start=0

* The search ends 650 ns after release; the tone starts at {after}, and the
* last two of its periods are measured.
.param after={release_at + 700n}
.param stop={after + 500n}
.csparam stop={stop}
.csparam measure_from={stop - 400n}

* 1 mV peak differential tone once the trim is done
vd d 0 sin(0 1m 5e6 {after})

vrst rst_n 0 pwl(0 0 {release_at} 0 {release_at + 0.2n} {vdd})
vgi0 gi0 0 {vdd}
vgi1 gi1 0 {vdd}
vgi2 gi2 0 {vdd}
vgi3 gi3 0 {vdd}

.control
save outp outn done vdd
tran 0.5n $&stop 0 2n
let out = v(outp) - v(outn)
meas tran t_done when v(done)=0.6 rise=1
meas tran done_end find v(done) at=$&stop
meas tran out_max max out from=$&measure_from to=$&stop
meas tran out_min min out from=$&measure_from to=$&stop
meas tran outp_dc avg v(outp) from=$&measure_from to=$&stop
meas tran outn_dc avg v(outn) from=$&measure_from to=$&stop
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
