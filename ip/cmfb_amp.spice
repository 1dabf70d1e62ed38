* tulvga common-mode feedback amplifier (five-transistor OTA)
.subckt cmfb_amp sense ref ctrl vbn vdd vss

* tail
xmt tail vbn vss vss sg13_lv_nmos w=8u l=2u ng=1
* 10 uA, same as the stage's diode

* input pair, sense on the diode side
xmis dm sense tail vss sg13_lv_nmos w=4u l=1u ng=1
xmir ctrl ref tail vss sg13_lv_nmos w=4u l=1u ng=1

* mirror load
xmld dm dm vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmlo ctrl dm vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* compensation
xcc ctrl vss cap_cmim w=30u l=30u
* dominant pole of the common-mode loop
.ends
