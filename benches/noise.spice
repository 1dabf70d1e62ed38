* tulvga noise: input-referred density at 10 MHz with the 200 ohm sources
.include "$ROOT/benches/chain_fixture.spice"

vd d 0 dc 0 ac 1

* comparator off
vclk clk 0 {vdd}
ven en 0 0

.control
op
noise v(outp,outn) vd lin 1 10e6 10e6
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv

* The comparator samples the chain's whole output noise. Its input-referred
* rms over 10 kHz to 2 GHz estimates the decision noise, without the
* comparator's own, which ngspice can't simulate for a clocked circuit.
ac lin 1 1e6 1e6
let gain_lin = mag(v(outp)-v(outn))
set gain_v = $&gain_lin
noise v(outp,outn) vd dec 20 1e4 2e9
let decision_noise_uv = 1e6*onoise_total/$gain_v
print decision_noise_uv
setplot noise2
wrdata noise_density.txt inoise_spectrum
.endc
.end
