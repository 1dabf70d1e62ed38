* tulvga model parameters: comparator alone, driven as the VGA outputs drive it
.include "@HEADER@"
.include "@NETLIST@"

vdd vdd 0 {vdd}

* differential input about the VGA's output common mode: -10 mV for two
* periods, +10 mV for two, then a ramp from -5 to +5 mV over 50 periods
vcm cm 0 @OUT_CM@
vin diff 0 pwl(0 -10m 100n -10m 100.2n 10m 200n 10m 200.2n -5m 2700n 5m)
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5

* the VGA's load resistance and the ADC's 200 fF a side
rsp sp inp @LOAD_OHM@
rsn sn inn @LOAD_OHM@
cip inp 0 200f
cin inn 0 200f

* 20 MHz, evaluating while low
vclk clk 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
ven en 0 {vdd}

xcomp inp inn clk en dec vdd 0 strongarm_comparator
cdec dec 0 5f

.control
tran 0.05n 2750n 0 0.25n
let sensed = v(inp)-v(inn)
let kick_p = v(inp)-v(sp)
let kick_n = v(inn)-v(sn)
wrdata comparator.txt v(clk) v(dec) sensed kick_p kick_n
.endc
.end
