* tulvga baseband VGA, top level
.subckt tulvga inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk en dec
+ d0 d1 d2 d3 d4 d5 half vdd vss

xstage1 inp inn midp midn cms1 cmr1 cmc1 cmb1 ib_fixed vdd vss fixed_gain_stage
xcmfb1 cms1 cmr1 cmc1 cmb1 vdd vss cmfb_amp

xvga midp midn outp outn cms2 cmr2 cmc2 cmb2 g0 g1 g2 g3 ib_vga vdd vss vga_stage
xcmfb2 cms2 cmr2 cmc2 cmb2 vdd vss cmfb_amp

xdac outp outn d0 d1 d2 d3 d4 d5 half g0 g1 g2 g3 vcm ib_dac vdd vss offset_dac
xcomp outp outn clk en dec vdd vss strongarm_comparator
.ends
