* tulvga common-mode feedback amplifier
.subckt cmfb_amp sense ref ctrl vbn vdd vss

xmt tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=1         ; 10 uA from the stage's bias diode

* input pair, sense on the diode side
xmis dm sense tail vss sg13_lv_nmos w=8u l=0.5u ng=1       ; weak inversion, so the pair stays saturated at 1.08 V
xmir ctrl ref tail vss sg13_lv_nmos w=8u l=0.5u ng=1

* mirror load
xmld dm dm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1         ; low Vsg for the pair, short L for the mirror pole
xmlo ctrl dm vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1

xcc ctrl cz cap_cmim w=55u l=55u                       ; dominant pole of the common-mode loop
xrz cz vss vss rppd w=1u l=4u                            ; zero below the crossover, which the output pole would otherwise erode at ff_cold
.ends
