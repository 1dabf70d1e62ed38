* tulvga common-mode feedback amplifier
.subckt cmfb_amp sense ref ctrl vbn vdd vss

xmt tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=1         ; 10 uA from the stage's bias diode

* input pair, sense on the diode side
xmis dm sense tail vss sg13_lv_nmos w=16u l=1u ng=2      ; weak inversion, so the pair stays saturated at 1.08 V
xmir ctrl ref tail vss sg13_lv_nmos w=16u l=1u ng=2

* mirror load
xmld dm dm vdd vdd sg13_lv_pmos w=20u l=1u ng=2          ; Vsg near 0.42 V for the pair's drain headroom
xmlo ctrl dm vdd vdd sg13_lv_pmos w=20u l=1u ng=2

xcc ctrl vss cap_cmim w=30u l=30u                        ; dominant pole of the common-mode loop
.ends
